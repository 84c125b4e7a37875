* ==============================================================================
* bias_startup.sp  Start-up of the bias cell from ramps, zero state and en
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/bias.spice
.param vdd=3.3
.param vddd=1.2
.temp 27
.option reltol=1e-4 method=gear
.csparam supply = {vdd}
.csparam digital = {vddd}

* Six copies of the cell, each with its loads. The first three ramp vdd, the
* fourth starts with every bias gate held at its off rail, the fifth leaves
* power-down when en rises at 1 us, and the sixth runs with vdd_d off until
* 20 us and again from 40 us.

* ---- 1 us ramp, en tied to vdd_d, both ramped --------------------------------
Vdd1   vdd1  0     PWL(0 0 1u {vdd})
Vdl1   vdl1  0     PWL(0 0 1u {vddd})
Xb1    vdd1  0     vdl1  vdl1  vref1  vbn1  vcn1  vbp1  vcp1  iref1  pd1  bias
Cn1    vbn1  0     2p
Cc1    vcn1  0     2p
Cp1    vbp1  vdd1  2p
Cq1    vcp1  vdd1  2p
Cd1    pd1   0     5f
Vir1   iref1 idio1 0
XD1    idio1 idio1 0     0     sg13_hv_nmos  w=8u  l=2u

* ---- 1 ms ramp, en tied to vdd_d, both ramped --------------------------------
Vdd2   vdd2  0     PWL(0 0 1m {vdd})
Vdl2   vdl2  0     PWL(0 0 1m {vddd})
Xb2    vdd2  0     vdl2  vdl2  vref2  vbn2  vcn2  vbp2  vcp2  iref2  pd2  bias
Cn2    vbn2  0     2p
Cc2    vcn2  0     2p
Cp2    vbp2  vdd2  2p
Cq2    vcp2  vdd2  2p
Cd2    pd2   0     5f
Vir2   iref2 idio2 0
XD2    idio2 idio2 0     0     sg13_hv_nmos  w=8u  l=2u

* ---- 1 us ramp, en high before vdd -------------------------------------------
Vdd3   vdd3  0     PWL(0 0 1u {vdd})
Vdl3   vdl3  0     {vddd}
Xb3    vdd3  0     vdl3  vdl3  vref3  vbn3  vcn3  vbp3  vcp3  iref3  pd3  bias
Cn3    vbn3  0     2p
Cc3    vcn3  0     2p
Cp3    vbp3  vdd3  2p
Cq3    vcp3  vdd3  2p
Cd3    pd3   0     5f
Vir3   iref3 idio3 0
XD3    idio3 idio3 0     0     sg13_hv_nmos  w=8u  l=2u

* ---- zero state --------------------------------------------------------------
Vdd4   vdd4  0     {vdd}
Vdl4   vdl4  0     {vddd}
Xb4    vdd4  0     vdl4  vdl4  vref4  vbn4  vcn4  vbp4  vcp4  iref4  pd4  bias
Cn4    vbn4  0     2p
Cc4    vcn4  0     2p
Cp4    vbp4  vdd4  2p
Cq4    vcp4  vdd4  2p
Cd4    pd4   0     5f
Vir4   iref4 idio4 0
XD4    idio4 idio4 0     0     sg13_hv_nmos  w=8u  l=2u
.ic v(vbn4)=0 v(vcn4)=0 v(vbp4)={vdd} v(vcp4)={vdd}

* ---- en rising at 1 us -------------------------------------------------------
Vdd5   vdd5  0     {vdd}
Vdl5   vdl5  0     {vddd}
Ven5   en5   0     PWL(0 0 1u 0 1.01u {vddd})
Xb5    vdd5  0     vdl5  en5   vref5  vbn5  vcn5  vbp5  vcp5  iref5  pd5  bias
Cn5    vbn5  0     2p
Cc5    vcn5  0     2p
Cp5    vbp5  vdd5  2p
Cq5    vcp5  vdd5  2p
Cd5    pd5   0     5f
Vir5   iref5 idio5 0
XD5    idio5 idio5 0     0     sg13_hv_nmos  w=8u  l=2u

* ---- vdd_d off, en tied to it ------------------------------------------------
Vdd6   vdd6  0     PWL(0 0 1u {vdd})
Vdl6   vdl6  0     PWL(0 0 20u 0 20.1u {vddd} 40u {vddd} 40.1u 0)
Xb6    vdd6  0     vdl6  vdl6  vref6  vbn6  vcn6  vbp6  vcp6  iref6  pd6  bias
Cn6    vbn6  0     2p
Cc6    vcn6  0     2p
Cp6    vbp6  vdd6  2p
Cq6    vcp6  vdd6  2p
Cd6    pd6   0     5f
Vir6   iref6 idio6 0
XD6    idio6 idio6 0     0     sg13_hv_nmos  w=8u  l=2u

.control
set num_threads=1

* ---- running current from the DC operating point ---------------------------
* An operating point outside 2.5 uA to 10 uA is no running state, and every
* case then scores the whole run.
op
let i_run = i(vir4)
let i_run_ua = i_run*1e6
let i_run_ok = (i_run gt 2.5u)*(i_run lt 10u)
echo "i_run_ua = $&i_run_ua"
echo "i_run_ok = $&i_run_ok"
set irun = $&i_run
set penalty = 0
if i_run_ok = 0
  set penalty = 50
end

* ---- settle time -------------------------------------------------------------
* The last sample outside i_run +/- 5 % after the start, so a run that ends
* outside the band scores its whole 50 us.

* The copies on steady supplies are switched off while the ramps run from all
* nodes at zero, because a supply step at the first time point stalls them.
alter vdd4 dc=0
alter vdl4 dc=0
alter vdd5 dc=0
alter vdl5 dc=0
tran 10n 51u 0 10n uic
let outside = (abs(i(vir1)/$irun - 1) gt 0.05) * (time gt 1u)
let t_settle = (vecmax(time*outside) - 1u)*1e6
if t_settle lt 0
  let t_settle = 0
end
let t_settle = t_settle + $penalty
echo "t_ramp1us_us = $&t_settle"
let t_worst = t_settle

let outside = (abs(i(vir3)/$irun - 1) gt 0.05) * (time gt 1u)
let t_settle = (vecmax(time*outside) - 1u)*1e6
if t_settle lt 0
  let t_settle = 0
end
let t_settle = t_settle + $penalty
echo "t_early_us = $&t_settle"
if t_settle gt t_worst
  let t_worst = t_settle
end

* vdd_d off must read as power-down, checked before vdd_d rises and at the
* end. In between the copy runs.
let off_window = (time gt 15u) * (time lt 20u)
let on_window  = (time gt 35u) * (time lt 40u)
let off_iref   = vecmax(abs(i(vir6))*1e6 * off_window)
let off_pd     = vecmin(v(pd6) + 10*(1 - off_window))
let on_iref    = vecmin(i(vir6)*1e6 + 100*(1 - on_window))
let last       = length(time) - 1
let end_iref   = abs(i(vir6)[last])*1e6
let end_pd     = v(pd6)[last]
echo "off_iref_ua = $&off_iref"
echo "off_pd_v = $&off_pd"
echo "on_iref_ua = $&on_iref"
echo "end_iref_ua = $&end_iref"
echo "end_pd_v = $&end_pd"

tran 100n 1.05m 0 50n uic
let outside = (abs(i(vir2)/$irun - 1) gt 0.05) * (time gt 1m)
let t_settle = (vecmax(time*outside) - 1m)*1e6
if t_settle lt 0
  let t_settle = 0
end
let t_settle = t_settle + $penalty
echo "t_ramp1ms_us = $&t_settle"
let t_worst = tran1.t_worst
if t_settle gt t_worst
  let t_worst = t_settle
end

alter vdd4 dc=$&supply
alter vdl4 dc=$&digital
alter vdd5 dc=$&supply
alter vdl5 dc=$&digital
tran 10n 51u 0 10n
let outside = abs(i(vir4)/$irun - 1) gt 0.05
let t_settle = vecmax(time*outside)*1e6 + $penalty
echo "t_zero_us = $&t_settle"
let t_worst = tran2.t_worst
if t_settle gt t_worst
  let t_worst = t_settle
end

let outside = (abs(i(vir5)/$irun - 1) gt 0.05) * (time gt 1u)
let t_settle = (vecmax(time*outside) - 1u)*1e6
if t_settle lt 0
  let t_settle = 0
end
let t_settle = t_settle + $penalty
echo "t_en_us = $&t_settle"
if t_settle gt t_worst
  let t_worst = t_settle
end
echo "t_us = $&t_worst"
.endc
.end
