fdccta_in operating point and rejection testbench
* ==============================================================================
* fdccta_in_op.sp  Operating point, follower gain and rejection of fdccta_in
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tune_dac.spice

* After a failed dynamic gmin stepping, ngspice's transient operating point
* stalls at the bias lines, so the fixed gmin steps are taken instead.
.options reltol=1e-4 method=gear gminsteps=100
.csparam vddd = {vddd}

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddd     vdd_d    0        {vddd}

* ---- code pins at the reset code 6, en high ----------------------------------
Vcode0   drive0   0        0
Vcode1   drive1   0        {vddd}
Vcode2   drive2   0        {vddd}
Vcode3   drive3   0        0
Ven      driveen  0        {vddd}
Rcode0   drive0   code0    1k
Rcode1   drive1   code1    1k
Rcode2   drive2   code2    1k
Rcode3   drive3   code3    1k
Ren      driveen  en       1k

* ---- bias and tail DAC -------------------------------------------------------
Xbias    vdd 0 vdd_d en vref vbn vcn vbp vcp iref pd                    bias
Xdac     vdd 0 vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3  tune_dac

* ---- tail diodes of U1 and U2 -----------------------------------------------
XMtail1  itail1   itail1   vdd      vdd   sg13_hv_pmos  w=8u   l=2u
XMtail2  itail2   itail2   vdd      vdd   sg13_hv_pmos  w=8u   l=2u

* ---- photodiodes, cathodes at vdd --------------------------------------------
Ipdp     vdd      iinp     dc 2u  ac 0.5  0
Cpdp     vdd      iinp     2p
Rpdp     vdd      iinp     100meg
Ipdn     vdd      iinn     dc 2u  ac 0.5  180
Cpdn     vdd      iinn     2p
Rpdn     vdd      iinn     100meg

* ==============================================================================
* Device under test, wired as U3
* ==============================================================================
Vam      vdd      vddu     0
Xdut     vddu 0 vref iinp iinn iinp iinn z3p z3n z3p z3n
+        x1p x1n hpp hpn z3n z3p itail3 vref vbn vcn vbp vcp
+        b3pp b3pp b3np b3np b3pn b3pn b3nn b3nn
+        z3p z3n vref c3 c3 pd                                           fdccta_in

* ---- wire loads of the assembly ----------------------------------------------
XCwip    iinp     0        cparasitic  c=20f
XCwin    iinn     0        cparasitic  c=20f
XCwx1p   x1p      0        cparasitic  c=10f
XCwx1n   x1n      0        cparasitic  c=10f
XCwz3p   z3p      0        cparasitic  c=5f
XCwz3n   z3n      0        cparasitic  c=5f
XCwhpp   hpp      0        cparasitic  c=10f
XCwhpn   hpn      0        cparasitic  c=10f
XCwvr    vref     0        cparasitic  c=40f
XCwpd    pd       0        cparasitic  c=10f

* ---- op1 into ideal X loads at vref ------------------------------------------
Ex1      x1ref    0        vref     0     1
Vl1p     x1p      x1ref    0
Vl1n     x1n      x1ref    0

* ---- op2 into the next stage -------------------------------------------------
Rlhpp    hpp      lhp      1k
Clhpp    hpp      lhp      0.5p
Rlhpn    hpn      lhp      1k
Clhpn    hpn      lhp      0.5p
Vlhp     lhp      0        1.5

.control
set num_threads=1

* Vectors made before the first op belong to the constant plot and outlive
* every analysis.
let level    = 0
let margin   = 0
let least    = 0
let share    = 0
let sat_v    = 10
let gain_dm  = 0
let gain_cm  = 0
let lag      = 0
let cmrr_db  = 0
let cmrr_min_db = 1000
let corr_min_ua = 1000
let corr_max_ua = -1000
let cm_max_mv   = 0
let tail_min_v  = 10

* ==============================================================================
* Operating point and 2 MHz gains at 0, 2 and 3 uA a side
* ==============================================================================
foreach idc 0 2 3
  let level = $idc*1e-6
  alter ipdp dc = $&level
  alter ipdn dc = $&level
  op

  * ---- levels --------------------------------------------------------------
  let z3_cm_mv_i{$idc}  = 1e3*((v(z3p) + v(z3n))/2 - v(vref))
  let z3_dm_mv_i{$idc}  = 1e3*(v(z3p) - v(z3n))
  let x_offset_mv_i{$idc} = 1e3*(max(abs(v(iinp) - v(vref)), abs(v(iinn) - v(vref))))
  let tail_vds_v_i{$idc} = v(vdd) - v(xdut.gt)
  let sense_vds_v_i{$idc} = min(v(xdut.csp), v(xdut.csn))
  let supply_ua_i{$idc} = 1e6*i(vam)
  let cm_max_mv = max(cm_max_mv, abs(z3_cm_mv_i{$idc}))
  let tail_min_v = min(tail_min_v, min(tail_vds_v_i{$idc}, sense_vds_v_i{$idc}))

  * The correction of a side is what the sink units take beyond the current
  * of its NMOS cascode, so a positive value is sourced into Z.

  * ---- correction currents -------------------------------------------------
  let sinks_p = 0
  let sinks_n = 0
  foreach unit 1 2 3 4 5 6 7 8 9
    let sinks_p = sinks_p + @n.xdut.xmzn{$unit}p.nsg13_hv_nmos[ids]
    let sinks_n = sinks_n + @n.xdut.xmzn{$unit}n.nsg13_hv_nmos[ids]
  end
  let corr_p_ua_i{$idc} = 1e6*(sinks_p - @n.xdut.xmzncp.nsg13_hv_nmos[ids])
  let corr_n_ua_i{$idc} = 1e6*(sinks_n - @n.xdut.xmzncn.nsg13_hv_nmos[ids])
  let corr_min_ua = min(corr_min_ua, min(corr_p_ua_i{$idc}, corr_n_ua_i{$idc}))
  let corr_max_ua = max(corr_max_ua, max(corr_p_ua_i{$idc}, corr_n_ua_i{$idc}))
  let inject_ua_i{$idc} = 1e6*@n.xdut.xmci.nsg13_hv_pmos[ids]

  * ---- saturation ----------------------------------------------------------
  * Every device but the power-down sinks, which are off. The margin is
  * V_DS - V_DSsat, the least over the cell.
  let least = 10
  foreach device me1 me2 met mxnc mxn1 mxn5 mxn9 mznc mzn1 mzn5 mzn9 mbna mbpf mbps mbpl
    foreach half p n
      let margin = abs(@n.xdut.x{$device}{$half}.nsg13_hv_nmos[vds]) - abs(@n.xdut.x{$device}{$half}.nsg13_hv_nmos[vdss])
      if margin < least
        let least = margin
        set worst = {$device}{$half}
      end
    end
  end
  foreach device mel1 mel2 mxp mxpc mzp mzpc mbnf mbns mbnl mbpa
    foreach half p n
      let margin = abs(@n.xdut.x{$device}{$half}.nsg13_hv_pmos[vds]) - abs(@n.xdut.x{$device}{$half}.nsg13_hv_pmos[vdss])
      if margin < least
        let least = margin
        set worst = {$device}{$half}
      end
    end
  end
  foreach device mcs1 mcr1 mct1 mcs2 mcr2 mct2 mco mn1 mn1c mk11 mk11c mk12 mk12c mk13 mk13c mk14 mk14c mn2 mn2c mk21 mk21c mk22 mk22c mk23 mk23c mk24 mk24c
    let margin = abs(@n.xdut.x{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.x{$device}.nsg13_hv_nmos[vdss])
    if margin < least
      let least = margin
      set worst = $device
    end
  end
  foreach device mcd mci mtd mt mg1 mg2 mp1 mp1c ms11 ms11c ms12 ms12c ms13 ms13c mp2 mp2c ms21 ms21c ms22 ms22c ms23 ms23c
    let margin = abs(@n.xdut.x{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.x{$device}.nsg13_hv_pmos[vdss])
    if margin < least
      let least = margin
      set worst = $device
    end
  end
  let sat_margin_v_i{$idc} = least
  let sat_v = min(sat_v, least)
  echo "Note: least saturation margin at $idc uA in x$worst"

  print z3_cm_mv_i{$idc} z3_dm_mv_i{$idc} x_offset_mv_i{$idc} tail_vds_v_i{$idc} sense_vds_v_i{$idc}
  print corr_p_ua_i{$idc} corr_n_ua_i{$idc} inject_ua_i{$idc} sat_margin_v_i{$idc} supply_ua_i{$idc}

  * ---- differential tone, i_p - i_n = 1 --------------------------------------
  alter @ipdp[acmag] = 0.5
  alter @ipdn[acmag] = 0.5
  alter @ipdn[acphase] = 180
  ac lin 1 2meg 2meg
  let gain_dm = i(vl1p) - i(vl1n)
  let lag = pi - ph(gain_dm)
  if ph(gain_dm) < 0
    let lag = -pi - ph(gain_dm)
  end

  * ---- common-mode tone, i_p = i_n = 1 ---------------------------------------
  alter @ipdp[acmag] = 1
  alter @ipdn[acmag] = 1
  alter @ipdn[acphase] = 0
  ac lin 1 2meg 2meg
  let gain_cm = i(vl1p) - i(vl1n)
  let follower_gain_i{$idc} = real(gain_dm)
  let follower_lag_mrad_i{$idc} = 1e3*real(lag)
  let cmrr_db_i{$idc} = real(db(mag(gain_dm)/mag(gain_cm)))
  let cmrr_min_db = min(cmrr_min_db, cmrr_db_i{$idc})
  if $idc = 2
    let cmrr_db = cmrr_db_i{$idc}
  end
  print follower_gain_i{$idc} follower_lag_mrad_i{$idc} cmrr_db_i{$idc}
end

* The project row is taken at 2 uA a side.
print cmrr_db cmrr_min_db corr_min_ua corr_max_ua cm_max_mv tail_min_v sat_v
.endc

.end
