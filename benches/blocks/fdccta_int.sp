fdccta_int testbench
* ==============================================================================
* fdccta_int.sp  Differential integrator fdccta against ccta
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tune_dac.spice
.include $ROOT/spice/ccta.spice
.include $ROOT/spice/fdccta.spice

.options reltol=1e-4 method=gear
.csparam vddd = {vddd}

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddd     vdd_d    0        {vddd}
Vam      vdd      vdda     0
Vamc     vdd      vddc     0

* ---- code pins, en high ------------------------------------------------------
Vcode0   drive0   0        0
Vcode1   drive1   0        {vddd}
Vcode2   drive2   0        {vddd}
Vcode3   drive3   0        0
Rcode0   drive0   code0    1k
Rcode1   drive1   code1    1k
Rcode2   drive2   code2    1k
Rcode3   drive3   code3    1k

* ---- bias and tail DAC -------------------------------------------------------
Xbias    vdd 0 vdd_d vdd_d vref vbn vcn vbp vcp iref pd                 bias
Xdac     vdd 0 vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3  tune_dac
Vtail    itail    itail1   0
Vtailc   itailc   itail2   0
Vtailh   itailh   itail3   0

* The deck sets no .nodeset, because ngspice stops with a segmentation fault
* in tf while one is set.

* ---- copy of vref for the sources at the X level -----------------------------
Eref     xref     0        vref     0     1

* ==============================================================================
* Device under test, wired as U1
* ==============================================================================
Xdut     vdda 0 vref xp xn xbrk xn zp zn zp zn op1p op1n op2p op2n op3p op3n
+        itail vref vbn vcn vbp vcp bpop bpbrk bnop bnbrk bpon bpon bnon bnon
+        zp zn vref cmo cmbrk                                            fdccta

* ---- Tian probes, off until a loop is measured -------------------------------
Vpx      xp       xbrk     dc 0  ac 0
Ipx      0        xbrk     dc 0  ac 0
Vpbp     bpop     bpbrk    dc 0  ac 0
Ipbp     0        bpbrk    dc 0  ac 0
Vpbn     bnop     bnbrk    dc 0  ac 0
Ipbn     0        bnbrk    dc 0  ac 0
Vpcm     cmo      cmbrk    dc 0  ac 0
Ipcm     0        cmbrk    dc 0  ac 0

* ---- differential X current --------------------------------------------------
Ixp      0        xp       dc 0  ac 0.5
Ixn      0        xn       dc 0  ac 0.5  180

* The inductor holds the Z pair at the differential level of Vzd at DC and
* leaves the common mode to the feedback. Its resonance with C/2 lies near
* 12 kHz, so it moves the integrator at 2 MHz by less than 0.01 dB.

* ---- differential Z level ----------------------------------------------------
Lzd      zp       zl       100
Vzd      zl       zn       0

* ---- op1 and op3 into X nodes, op2 into the next stage -----------------------
Vop1p    op1p     xref     0
Vop1n    op1n     xref     0
Vop3p    op3p     xref     0
Vop3n    op3n     xref     0
Rl2p     op2p     l2p      1k
Cl2p     op2p     l2p      0.5p
Vl2p     l2p      0        1.5
Rl2n     op2n     l2n      1k
Cl2n     op2n     l2n      0.5p
Vl2n     l2n      0        1.5

* ---- wire loads of the assembly ----------------------------------------------
XCwxp    xp       0        cparasitic  c=10f
XCwxn    xn       0        cparasitic  c=10f
XCwzp    zp       0        cparasitic  c=10f
XCwzn    zn       0        cparasitic  c=10f
XCwo2p   op2p     0        cparasitic  c=10f
XCwo2n   op2n     0        cparasitic  c=10f

* A second copy on the tail of U3 has both Z nodes held by sources and cmg
* held at the level of the first copy, so its R_Z is that of the Z nodes
* with the common-mode feedback not acting.

* ==============================================================================
* Copy with the common-mode feedback held
* ==============================================================================
Xheld    vdd 0 vref xhp xhn xhp xhn zhp zhn zhp zhn oh1p oh1n oh2p oh2n oh3p oh3n
+        itailh vref vbn vcn vbp vcp bhpp bhpp bhnp bhnp bhpn bhpn bhnn bhnn
+        zhp zhn vref cmho cmhg                                          fdccta
Vcmh     cmhg     0        0.8
Vhcm     zhcm     xref     0
Vhd      zhd      0        0
Ehp      zhpx     zhcm     zhd   0     0.5
Ehn      zhnx     zhcm     zhd   0     -0.5
Vhp      zhpx     zhp      0
Vhn      zhnx     zhn      0
Voh1p    oh1p     xref     0
Voh1n    oh1n     xref     0
Voh3p    oh3p     xref     0
Voh3n    oh3n     xref     0
Rlh2p    oh2p     lh2p     1k
Vlh2p    lh2p     0        1.5
Rlh2n    oh2n     lh2n     1k
Vlh2n    lh2n     0        1.5

* ==============================================================================
* ccta in the same conditions
* ==============================================================================
Xcc      vddc 0 vref xc xc zc zc oc1 oc2 onc itailc vref vbn vcn vbp vcp
+        bpc bpc bnc bnc                                                 ccta
Ixc      0        xc       dc 0  ac 1
Lzc      zc       zcl      100
Vzc      zcl      xref     0
Voc1     oc1      xref     0
Vonc     onc      xref     0
Rlc2     oc2      lc2      1k
Clc2     oc2      lc2      0.5p
Vlc2     lc2      0        1.5
XCwxc    xc       0        cparasitic  c=10f
XCwzc    zc       0        cparasitic  c=10f
XCwoc2   oc2      0        cparasitic  c=10f

.control
set num_threads=1

* The transient fallback is switched off, so that an operating point that
* Newton and the stepping methods cannot reach aborts the run.
optran 1 1 1 0 1u 0

* Vectors made before the first op belong to the constant plot and outlive
* every analysis.
let swing        = 0.2
let level        = 0
let offset       = 0
let margin       = 0
let least        = 1
let least_z      = 1
let cm_level     = 0
let cmg_level    = 0
let cm_offset_mv = 0
let tail_vds_min = 10
let t_v1         = 0
let loop_pm      = 0
let gm_rz        = 1e30
let gm_rz_held   = 1e30
let t_zp         = 0
let t_zn         = 0
let g_wire       = 0
let rz_dm        = 0
let rz_held      = 0
let tail0        = 0
let tail6        = 0
let tail15       = 0

* ==============================================================================
* Operating point at code 6
* ==============================================================================
op
let z_cm_offset_mv = 1e3*((v(zp) + v(zn))/2 - v(vref))
let z_dm_mv        = 1e3*(v(zp) - v(zn))
let xp_offset_mv   = 1e3*(v(xp) - v(vref))
let xn_offset_mv   = 1e3*(v(xn) - v(vref))
let tail_vds_v     = v(vdd) - v(xdut.gt)
let bias_drop_v    = v(vdd) - v(xbias.ps)
let cmo_v          = v(cmo)
let supply_ua      = i(vam)*1e6
let supply_ccta_ua = i(vamc)*1e6
let op1p_dc_na     = i(vop1p)*1e9
let op1n_dc_na     = i(vop1n)*1e9
let tail_ua        = i(vtail)*1e6
let pair_tail_ua   = abs(@n.xdut.xmt.nsg13_hv_pmos[ids])*1e6
let sink_ua        = (@n.xdut.xmzn1p.nsg13_hv_nmos[ids] + @n.xdut.xmzn2p.nsg13_hv_nmos[ids])*1e6
let copy_ua        = abs(@n.xdut.xmzpp.nsg13_hv_pmos[ids])*1e6
let gm_pair_us     = @n.xdut.xmg1.nsg13_hv_pmos[gm]*1e6
let gm_pair_ccta_us = @n.xcc.xmg1.nsg13_hv_pmos[gm]*1e6
let gm_sense_us    = @n.xdut.xmcs1.nsg13_hv_pmos[gm]*1e6
let cm_level       = (v(zp) + v(zn))/2 - v(vref)
let cmg_level      = v(cmo)
let nzp_v          = v(xdut.nzp)
let pzp_sd_v       = v(vdd) - v(xdut.pzp)
echo "z_cm_offset_mv = $&z_cm_offset_mv"
echo "z_dm_mv = $&z_dm_mv"
echo "xp_offset_mv = $&xp_offset_mv"
echo "xn_offset_mv = $&xn_offset_mv"
echo "tail_vds_v = $&tail_vds_v"
echo "bias_drop_v = $&bias_drop_v"
echo "cmo_v = $&cmo_v"
echo "supply_ua = $&supply_ua"
echo "supply_ccta_ua = $&supply_ccta_ua"
echo "op1p_dc_na = $&op1p_dc_na"
echo "op1n_dc_na = $&op1n_dc_na"
echo "tail_ua = $&tail_ua"
echo "pair_tail_ua = $&pair_tail_ua"
echo "sink_ua = $&sink_ua"
echo "copy_ua = $&copy_ua"
echo "gm_pair_us = $&gm_pair_us"
echo "gm_pair_ccta_us = $&gm_pair_ccta_us"
echo "gm_sense_us = $&gm_sense_us"
echo "nzp_v = $&nzp_v"
echo "pzp_sd_v = $&pzp_sd_v"

* The running state is the bias in its band, the pair tail out of triode and
* the Z common mode within 20 mV of vref.
if bias_drop_v >= 0.05 & bias_drop_v <= 0.40 & tail_vds_v >= 0.30 & abs(z_cm_offset_mv) <= 20
else
  echo "Error: not the running state (bias drop, tail V_DS or Z common mode out of range)"
end

* The margin is |V_DS| - |V_DSsat| of every device of the cell.

* ---- saturation --------------------------------------------------------------
set least_dev = none
foreach dev xme1p xme2p xmetp xmxncp xmxn1p xmxn2p xmzncp xmzn1p xmzn2p xmbnap xmbpfp xmbpsp xmbplp xme1n xme2n xmetn xmxncn xmxn1n xmxn2n xmzncn xmzn1n xmzn2n xmbnan xmbpfn xmbpsn xmbpln xmcoc xmco xmcxc xmcx xmn1 xmn1c xmk11 xmk11c xmk12 xmk12c xmk13 xmk13c xmk14 xmk14c xmn2 xmn2c xmk21 xmk21c xmk22 xmk22c xmk23 xmk23c xmk24 xmk24c
  let margin = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
  if margin < least
    let least = margin
    set least_dev = $dev
  end
end
foreach dev xmel1p xmel2p xmxpp xmxpcp xmzpp xmzpcp xmbnfp xmbnsp xmbnlp xmbpap xmel1n xmel2n xmxpn xmxpcn xmzpn xmzpcn xmbnfn xmbnsn xmbnln xmbpan xmct1 xmcs1 xmcr1 xmct2 xmcs2 xmcr2 xmtd xmt xmg1 xmg2 xmp1 xmp1c xms21 xms21c xms22 xms22c xms23 xms23c xmp2 xmp2c xms11 xms11c xms12 xms12c xms13 xms13c
  let margin = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
  if margin < least
    let least = margin
    set least_dev = $dev
  end
end
let sat_margin_v = least
echo "sat_margin_v = $&sat_margin_v"
echo "least saturation margin at code 6: $least_dev"

* ---- Z swing -----------------------------------------------------------------
* Each Z node moves by the swing about vref, so the differential level is
* twice the swing. Only the Z-side devices and their boosters are judged,
* because the pair is steered fully at that level.
set least_z_dev = none
foreach sign 1 -1
  let offset = 2*swing*$sign
  let level = offset/2
  dc vzd 0 $&offset $&level
  let tail_vds_min = min(tail_vds_min, v(vdd)[2] - v(xdut.gt)[2])
  let swing_cm_mv = 1e3*((v(zp)[2] + v(zn)[2])/2 - v(vref)[2])
  echo "swing_cm_mv = $&swing_cm_mv"
  foreach dev xmzncp xmzn1p xmzn2p xmbnap xmbpfp xmbpsp xmbplp xmzncn xmzn1n xmzn2n xmbnan xmbpfn xmbpsn xmbpln
    let margin = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
    if margin < least_z
      let least_z = margin
      set least_z_dev = $dev
    end
  end
  foreach dev xmzpp xmzpcp xmbnfp xmbnsp xmbnlp xmbpap xmzpn xmzpcn xmbnfn xmbnsn xmbnln xmbpan
    let margin = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
    if margin < least_z
      let least_z = margin
      set least_z_dev = $dev
    end
  end
end
let swing_sat_margin_v = least_z
let swing_tail_vds_v = tail_vds_min
echo "swing_sat_margin_v = $&swing_sat_margin_v"
echo "swing_tail_vds_v = $&swing_tail_vds_v"
echo "least saturation margin over the Z swing: $least_z_dev"

* ==============================================================================
* Loops at code 6
* ==============================================================================
* Tian's two runs at each break, with T = (v1 - i2)/(1 + i2 - v1). The X
* current sources are off, so only the probe drives the circuit.
alter ixp acmag = 0
alter ixn acmag = 0
alter ixc acmag = 0

foreach brk x bp bn cm
  alter vp{$brk} acmag = 1
  ac dec 20 1k 1g
  let t_v1 = v({$brk}brk)
  alter vp{$brk} acmag = 0
  alter ip{$brk} acmag = 1
  ac dec 20 1k 1g
  let t_loop = (t_v1 - i(vp{$brk}))/(1 + i(vp{$brk}) - t_v1)
  alter ip{$brk} acmag = 0
  let t_mag = mag(t_loop)
  let t_phase = 180/pi*cph(t_loop)
  meas ac f_cross when t_mag=1 fall=1
  meas ac phase_cross find t_phase at=f_cross
  let loop_pm = 180 + phase_cross
  let loop_pm = loop_pm - 360*ceil((loop_pm - 180)/360)
  let loop_f_mhz = f_cross/1e6
  let loop_dc = t_mag[0]
  echo "pm_deg_$brk = $&loop_pm"
  echo "f_mhz_$brk = $&loop_f_mhz"
  echo "t_1khz_$brk = $&loop_dc"
end

alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixc acmag = 1

* ==============================================================================
* g R_Z and unity-gain frequency against the code
* ==============================================================================
* g R_Z comes from tf, the small-signal transfer at the operating point, so
* no pair of operating points has to resolve picoamperes of Z current.

foreach code 0 6 15

  * ---- code pins -------------------------------------------------------------
  let level = vddd*($code - 2*floor($code/2))
  alter vcode0 dc = $&level
  let level = vddd*(floor($code/2) - 2*floor($code/4))
  alter vcode1 dc = $&level
  let level = vddd*(floor($code/4) - 2*floor($code/8))
  alter vcode2 dc = $&level
  let level = vddd*floor($code/8)
  alter vcode3 dc = $&level

  * ---- balance ---------------------------------------------------------------
  op
  let cm_level = (v(zp) + v(zn))/2 - v(vref)
  let cmg_level = v(cmo)
  let tail{$code} = i(vtail)
  let cm_offset_mv = 1e3*cm_level
  let tail_vds_v = v(vdd) - v(xdut.gt)
  let supply_ua = i(vam)*1e6
  echo "tail_vds_v_code$code = $&tail_vds_v"
  echo "supply_ua_code$code = $&supply_ua"

  * Vzd sees both Z nodes in series, so R_Z of one half is half of its input
  * impedance.

  * ---- differential mode, feedback acting ------------------------------------
  tf i(vop1p) vzd
  let g_wire = transfer_function
  let rz_dm = vzd#input_impedance/2

  * ---- differential mode, feedback held --------------------------------------
  alter vcmh dc = $&cmg_level
  alter vhcm dc = $&cm_level
  tf i(vhp) vhd
  let t_zp = transfer_function
  tf i(vhn) vhd
  let t_zn = transfer_function
  let rz_held = 1/(t_zp - t_zn)

  * ---- figures of this code --------------------------------------------------
  let gain = g_wire*rz_dm
  let gain_held = g_wire*rz_held
  let g_us = g_wire*1e6
  let rz_gohm = rz_dm*1e-9
  let rz_held_gohm = rz_held*1e-9
  let gm_rz = min(gm_rz, gain)
  let gm_rz_held = min(gm_rz_held, gain_held)
  echo "gm_rz_code$code = $&gain"
  echo "gm_rz_held_code$code = $&gain_held"
  echo "g_us_code$code = $&g_us"
  echo "rz_gohm_code$code = $&rz_gohm"
  echo "rz_held_gohm_code$code = $&rz_held_gohm"
  echo "cm_offset_mv_code$code = $&cm_offset_mv"

  * ---- unity-gain frequency --------------------------------------------------
  ac dec 40 500k 10meg
  let h_dm = (i(vop1p) - i(vop1n))
  let h_cc = i(voc1)
  let h_dm_mag = mag(h_dm)
  let h_cc_mag = mag(h_cc)
  let h_dm_phase = 180/pi*cph(h_dm)
  let h_cc_phase = 180/pi*cph(h_cc)
  meas ac f_dm when h_dm_mag=1 fall=1
  meas ac f_cc when h_cc_mag=1 fall=1
  meas ac phase_dm find h_dm_phase at=2e6
  meas ac phase_cc find h_cc_phase at=2e6
  let fu_mhz = f_dm/1e6
  let fu_ccta_mhz = f_cc/1e6
  let fu_ratio = f_dm/f_cc
  let lag_mrad = 1e3*pi/180*(90 - phase_dm)
  let lag_ccta_mrad = 1e3*pi/180*(90 - phase_cc)
  echo "fu_mhz_code$code = $&fu_mhz"
  echo "fu_ccta_mhz_code$code = $&fu_ccta_mhz"
  echo "fu_ratio_code$code = $&fu_ratio"
  echo "lag_mrad_code$code = $&lag_mrad"
  echo "lag_ccta_mrad_code$code = $&lag_ccta_mrad"
end

* The tail is I_u (N0 + code). The unit found from codes 0 and 15 must predict
* the tail at code 6 within a quarter unit, or a level shifter holds the
* wrong state and the figures belong to another code.

* ---- code check --------------------------------------------------------------
let unit = (tail15 - tail0)/15
let code_error = abs(tail6 - tail0 - 6*unit)/unit
if unit > 0 & code_error < 0.25
else
  echo "Error: the tail does not follow the code, $&code_error units off"
end

echo "gm_rz = $&gm_rz"
echo "gm_rz_held = $&gm_rz_held"
.endc

.end
