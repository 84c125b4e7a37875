* ==============================================================================
* bias_op.sp  Operating point of the bias cell with its loads
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/bias.spice
.param vdd=3.3
.param vddd=1.2
.temp 27
.option reltol=1e-4 method=gear

* ---- supplies and cell -------------------------------------------------------
* en falls at 1 us of the power-down transient. Every DC run sees it high.
Vdd    vdd    0      {vdd}
Vddd   vdd_d  0      {vddd}
Ven    en     0      PWL(0 {vddd} 1u {vddd} 1.01u 0)
Vam    vdd    vddb   0
Xbias  vddb   0      vdd_d  en    vref  vbn   vcn   vbp   vcp   iref  pd  bias

* ---- gate load of the other cells --------------------------------------------
Cgbn   vbn    0      2p
Cgcn   vcn    0      2p
Cgbp   vbp    vdd    2p
Cgcp   vcp    vdd    2p
Cgrf   vref   0      0.5p
Cgpd   pd     0      5f
Itest  vref   0      0

* ---- cascoded N unit and P unit ----------------------------------------------
Vnc    dnc    0      {vdd/2}
XNC    dnc    vcn    snc    0     sg13_hv_nmos  w=8u   l=1u
XNU    snc    vbn    0      0     sg13_hv_nmos  w=8u   l=2u
Vpc    dpc    0      {vdd/2}
XPC    dpc    vcp    spc    vdd   sg13_hv_pmos  w=14u  l=1u  ng=2
XPU    spc    vbp    vdd    vdd   sg13_hv_pmos  w=14u  l=2u  ng=2

* ---- plain units at the ends of their range ----------------------------------
Vn035  dn035  0      0.35
XN035  dn035  vbn    0      0     sg13_hv_nmos  w=8u   l=2u
Vn200  dn200  0      2.0
XN200  dn200  vbn    0      0     sg13_hv_nmos  w=8u   l=2u
Vp035  dp035  0      {vdd-0.35}
XP035  dp035  vbp    vdd    vdd   sg13_hv_pmos  w=14u  l=2u  ng=2
Vp200  dp200  0      {vdd-2.0}
XP200  dp200  vbp    vdd    vdd   sg13_hv_pmos  w=14u  l=2u  ng=2

* ---- iref into the DAC diode -------------------------------------------------
Vshift iref   idio   0
XND    idio   idio   0      0     sg13_hv_nmos  w=8u   l=2u

.control
set num_threads=1

* ---- operating point ---------------------------------------------------------
op
let i_ref      = @n.xbias.xmp1.nsg13_hv_pmos[ids]
let gm_r       = @n.xbias.xmp1.nsg13_hv_pmos[gm]*(v(vdd) - v(xbias.ps))/@n.xbias.xmp2a.nsg13_hv_pmos[ids]/4
let i_kick     = abs(@n.xbias.xms9.nsg13_hv_nmos[ids])
let i_total    = i(vam)
let i_digital  = -i(vddd)
let i_iref     = i(vshift)
let i_ncasc    = -i(vnc)
let i_pcasc    = i(vpc)
let vds_ncasc  = v(snc)
let vsd_pcasc  = v(vdd) - v(spc)
let err_n035   = (-i(vn035)/i_ref - 1)*100
let err_n200   = (-i(vn200)/i_ref - 1)*100
let err_p035   = (i(vp035)/i_ref - 1)*100
let err_p200   = (i(vp200)/i_ref - 1)*100
let vref_ratio = v(vref)/v(vdd)
let v_bn       = v(vbn)
let v_cn       = v(vcn)
let v_bp       = v(vbp)
let v_cp       = v(vcp)
let v_ref      = v(vref)
let v_diode    = v(idio)
let i_ref_ua   = i_ref*1e6
let i_iref_ua  = i_iref*1e6
let i_total_ua = i_total*1e6
let i_digital_na = i_digital*1e9
let v_pd       = v(pd)
let i_ncasc_ua = i_ncasc*1e6
let i_pcasc_ua = i_pcasc*1e6
let kick_pct   = i_kick/i_ref*100
echo "i_ref_ua = $&i_ref_ua"
echo "i_iref_ua = $&i_iref_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_digital_na = $&i_digital_na"
echo "v_pd = $&v_pd"
echo "v_bn = $&v_bn"
echo "v_cn = $&v_cn"
echo "v_bp = $&v_bp"
echo "v_cp = $&v_cp"
echo "v_ref = $&v_ref"
echo "vref_ratio = $&vref_ratio"
echo "vds_ncasc = $&vds_ncasc"
echo "vsd_pcasc = $&vsd_pcasc"
echo "i_ncasc_ua = $&i_ncasc_ua"
echo "i_pcasc_ua = $&i_pcasc_ua"
echo "err_n035_pct = $&err_n035"
echo "err_n200_pct = $&err_n200"
echo "err_p035_pct = $&err_p035"
echo "err_p200_pct = $&err_p200"
echo "gm_r = $&gm_r"
echo "kick_pct = $&kick_pct"

* ---- vref source resistance, 1 uA drawn ------------------------------------
let v_ref0 = v(vref)
alter Itest dc=1u
op
let r_vref_kohm = (op1.v_ref0 - v(vref))/1u/1e3
echo "r_vref_kohm = $&r_vref_kohm"
alter Itest dc=0

* ---- iref with the DAC diode node from 0.7 V to 1.2 V ---------------------
let shift_lo = 0.7 - op1.v_diode
let shift_hi = 1.201 - op1.v_diode
dc Vshift $&shift_lo $&shift_hi 0.25
let iref_070_ua = i(vshift)[0]*1e6
let iref_120_ua = i(vshift)[2]*1e6
let v_pin_lo = v(iref)[0]
let v_pin_hi = v(iref)[2]
echo "v_pin_lo = $&v_pin_lo"
echo "v_pin_hi = $&v_pin_hi"
echo "iref_070_ua = $&iref_070_ua"
echo "iref_120_ua = $&iref_120_ua"

* ---- iref over the supply range --------------------------------------------
dc Vdd 2.97 3.63 0.66
let iref_line_pct = (i(vshift)[1]/i(vshift)[0] - 1)*100
echo "iref_line_pct = $&iref_line_pct"

* ---- power-down, en low ------------------------------------------------------
* Idle figures come from the end of a transient, because a DC solution could
* leave the level shifter metastable.
tran 10n 40u
let last = length(time) - 1
let pd_vbn_mv    = v(vbn)[last]*1e3
let pd_vcn_mv    = v(vcn)[last]*1e3
let pd_vbp_mv    = (v(vdd)[last] - v(vbp)[last])*1e3
let pd_vcp_mv    = (v(vdd)[last] - v(vcp)[last])*1e3
let pd_vref_mv   = v(vref)[last]*1e3
let pd_level     = v(pd)[last]
let pd_iref_na   = i(vshift)[last]*1e9
let pd_idd_na    = i(vam)[last]*1e9
let pd_iddd_na   = -i(vddd)[last]*1e9
let pd_supply_na = pd_idd_na + pd_iddd_na
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_vcn_mv = $&pd_vcn_mv"
echo "pd_vbp_mv = $&pd_vbp_mv"
echo "pd_vcp_mv = $&pd_vcp_mv"
echo "pd_vref_mv = $&pd_vref_mv"
echo "pd_level = $&pd_level"
echo "pd_iref_na = $&pd_iref_na"
echo "pd_idd_na = $&pd_idd_na"
echo "pd_iddd_na = $&pd_iddd_na"
echo "pd_supply_na = $&pd_supply_na"
.endc
.end
