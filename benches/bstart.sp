bstart testbench
* ==============================================================================
* bstart.sp  Start-up of the bias cell with the loads of the biquad
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/tune_dac.spice
.option reltol=1e-4 method=gear
.csparam supply  = {vdd}
.csparam digital = {vddd}

* Two copies of the cell, each loaded as in the biquad. The first ramps vdd
* in 1 us and then in 1 ms with en already high. The second starts with vdd
* up and every bias gate held at its off rail, and then leaves power-down
* when en rises at 1 us.

* The gates of the three CCTAs are lumped on each line as Cox W L (4.65 fF/um2
* NMOS, 4.97 fF/um2 PMOS): vbn 506 um2, vcn 244 um2, vbp 84 um2, vcp 357 um2,
* vref 23 um2 with its 20 fF of wire, pd the U3 sink gate with its wire.
.param c_vbn  = 2.35p
.param c_vcn  = 1.13p
.param c_vbp  = 0.42p
.param c_vcp  = 1.77p
.param c_vref = 0.13p
.param c_pd   = 15f

* The DAC runs at the reset code 6, and its tails feed PMOS diodes like the
* tail diodes of the CCTAs. iref is read by an ammeter into the DAC.

.subckt loads vdd vdd_d vref vbn vcn vbp vcp iref pd
Cbn    vbn   0      {c_vbn}
Ccn    vcn   0      {c_vcn}
Cbp    vbp   vdd    {c_vbp}
Ccp    vcp   vdd    {c_vcp}
Crf    vref  0      {c_vref}
Cpd    pd    0      {c_pd}
Xdac   vdd   0      vdd_d  0  vdd_d  vdd_d  0  iref  itail1  itail2  itail3  tune_dac
XMt1   itail1 itail1 vdd  vdd  sg13_hv_pmos  w=8u  l=2u
XMt2   itail2 itail2 vdd  vdd  sg13_hv_pmos  w=8u  l=2u
XMt3   itail3 itail3 vdd  vdd  sg13_hv_pmos  w=8u  l=2u
.ends

* ---- vdd ramps ---------------------------------------------------------------
Vddr   vddr  0     PWL(0 0 1u {vdd})
Vdlr   vdlr  0     {vddd}
Xbr    vddr  0     vdlr  vdlr  vrefr  vbnr  vcnr  vbpr  vcpr  irefr  pdr  bias
Virr   irefr imr   0
Xlr    vddr  vdlr  vrefr vbnr  vcnr  vbpr  vcpr  imr   pdr   loads

* ---- zero state, then en rising ----------------------------------------------
Vddz   vddz  0     {vdd}
Vdlz   vdlz  0     {vddd}
Venz   enz   0     PWL(0 {vddd} 1 {vddd})
Xbz    vddz  0     vdlz  enz   vrefz  vbnz  vcnz  vbpz  vcpz  irefz  pdz  bias
Virz   irefz imz   0
Xlz    vddz  vdlz  vrefz vbnz  vcnz  vbpz  vcpz  imz   pdz   loads
.ic v(vbnz)=0 v(vcnz)=0 v(vbpz)={vdd} v(vcpz)={vdd}

* Without this guess the operating point at fast fails gmin and source
* stepping and falls back to ngspice's transient one. The transients all run
* with uic, so only the running current uses it.
.nodeset v(vbnz)=0.7 v(vcnz)=1.1 v(vbpz)={vdd-0.8} v(vcpz)={vdd-1.2} v(imz)=1

.control
set num_threads=1

* ---- running current ---------------------------------------------------------
* An operating point outside 2.5 uA to 10 uA is no running state. Every case
* then scores its whole run, and the band is taken about 5 uA so that the
* division stays finite.
op
let i_run    = i(virz)
let i_run_ua = i_run*1e6
let i_run_ok = (i_run gt 2.5u)*(i_run lt 10u)
echo "i_run_ua = $&i_run_ua"
echo "i_run_ok = $&i_run_ok"
set irun  = $&i_run
set runok = $&i_run_ok
if i_run_ok = 0
  set irun = 5e-6
end

* ---- 1 us ramp and zero state, from all nodes at zero ------------------------
* The time is taken from the end of the ramp to the last sample outside
* i_run +/- 5 %, so a case that never enters the band scores its whole run.
tran 50n 51u 0 50n uic
let outside = (abs(i(virr)/$irun - 1) gt 0.05) * (time gt 1u)
let t_ramp = (vecmax(time*outside) - 1u)*1e6
if t_ramp lt 0
  let t_ramp = 0
end
echo "t_ramp1us_us = $&t_ramp"
set t_ramp = $&t_ramp

let outside = abs(i(virz)/$irun - 1) gt 0.05
let t_zero = vecmax(time*outside)*1e6
echo "t_zero_us = $&t_zero"
set t_zero = $&t_zero

* ---- 1 ms ramp ---------------------------------------------------------------
alter vddz dc=0
alter vdlz dc=0
alter @venz[pwl] = [ 0 0 1 0 ]
alter @vddr[pwl] = [ 0 0 1m $&supply ]
tran 500n 1.05m 0 500n uic
let outside = (abs(i(virr)/$irun - 1) gt 0.05) * (time gt 1m)
let t_slow = (vecmax(time*outside) - 1m)*1e6
if t_slow lt 0
  let t_slow = 0
end
echo "t_ramp1ms_us = $&t_slow"
set t_slow = $&t_slow

* ---- en rising, from the zero state in power-down ---------------------------
* The power-down state defeats gmin and source stepping, so this case starts
* from the zero state as well, with en low for its first microsecond.
alter @vddr[pwl] = [ 0 0 1 0 ]
alter vdlr dc=0
alter vddz dc=$&supply
alter vdlz dc=$&digital
alter @venz[pwl] = [ 0 0 1u 0 1.01u $&digital ]
tran 50n 51u 0 50n uic
let outside = (abs(i(virz)/$irun - 1) gt 0.05) * (time gt 1u)
let t_en = (vecmax(time*outside) - 1u)*1e6
if t_en lt 0
  let t_en = 0
end
echo "t_en_us = $&t_en"

* ---- worst start -------------------------------------------------------------
let t_worst = t_en
if $t_ramp gt t_worst
  let t_worst = $t_ramp
end
if $t_slow gt t_worst
  let t_worst = $t_slow
end
if $t_zero gt t_worst
  let t_worst = $t_zero
end
if $runok = 0
  if t_worst lt 50
    let t_worst = 50
  end
end
echo "t_us = $&t_worst"
.endc
.end
