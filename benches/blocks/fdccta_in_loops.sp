fdccta_in loop gain testbench
* ==============================================================================
* fdccta_in_loops.sp  Loops of the differential input CCTA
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
Ipdp     vdd      iinp     2u
Cpdp     vdd      iinp     2p
Rpdp     vdd      iinp     100meg
Ipdn     vdd      iinn     2u
Cpdn     vdd      iinn     2p
Rpdn     vdd      iinn     100meg

* ==============================================================================
* Device under test, wired as U3
* ==============================================================================
Xdut     vdd 0 vref iinp iinn xsp xsn z3p z3n zrp zrn
+        x1p x1n hpp hpn z3n z3p itail3 vref vbn vcn vbp vcp
+        b3pp b3pp b3np b3np b3pn b3pn b3nn b3nn
+        z3p z3n vref cmo cmg pd                                         fdccta_in

* Every probe is a Tian pair, a series source and a shunt current source, and
* stays at zero until its own runs. The X probe sits in half p alone, the two
* zr probes are driven in antisymmetry for the differential loop.

* ---- probes ------------------------------------------------------------------
Vpx      iinp     xsp      dc 0  ac 0
Ipx      0        xsp      dc 0  ac 0
Vpxn     iinn     xsn      dc 0
Vpc      cmo      cmg      dc 0  ac 0
Ipc      0        cmg      dc 0  ac 0
Vpzp     z3p      zrp      dc 0  ac 0
Ipzp     0        zrp      dc 0  ac 0
Vpzn     z3n      zrn      dc 0  ac 0
Ipzn     0        zrn      dc 0  ac 0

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
let v1       = vector(1)
let i2       = vector(1)
let gain     = 0
let margin   = 0
let unity    = 0
let pm_deg   = 1000
let level    = 0
let tail_vds = 0

* ==============================================================================
* Loops at 0, 2 and 3 uA a side
* ==============================================================================
foreach idc 0 2 3
  let level = $idc*1e-6
  alter ipdp dc = $&level
  alter ipdn dc = $&level
  op
  let z3_cm_mv = 1e3*((v(z3p) + v(z3n))/2 - v(vref))
  if abs(z3_cm_mv) > 100
    echo "Error: Z3 common mode $&z3_cm_mv mV from vref at $idc uA"
  end

  foreach loop 1 2 3
    alter @vpx[acmag] = 0
    alter @vpc[acmag] = 0
    alter @vpzp[acmag] = 0
    alter @vpzn[acmag] = 0
    alter @ipx[acmag] = 0
    alter @ipc[acmag] = 0
    alter @ipzp[acmag] = 0
    alter @ipzn[acmag] = 0

    * ---- voltage run ---------------------------------------------------------
    if $loop = 1
      set name = xloop
      alter @vpx[acmag] = 1
    end
    if $loop = 2
      set name = cmloop
      alter @vpc[acmag] = 1
    end
    if $loop = 3
      set name = zloop
      alter @vpzp[acmag] = 1
      alter @vpzn[acmag] = -1
    end
    ac dec 20 10k 1g
    if $loop = 1
      let v1 = v(xsp)
    end
    if $loop = 2
      let v1 = v(cmg)
    end
    if $loop = 3
      let v1 = v(zrp)
    end

    * ---- current run ---------------------------------------------------------
    alter @vpx[acmag] = 0
    alter @vpc[acmag] = 0
    alter @vpzp[acmag] = 0
    alter @vpzn[acmag] = 0
    if $loop = 1
      alter @ipx[acmag] = 1
    end
    if $loop = 2
      alter @ipc[acmag] = 1
    end
    if $loop = 3
      alter @ipzp[acmag] = 1
      alter @ipzn[acmag] = -1
    end
    ac dec 20 10k 1g
    if $loop = 1
      let i2 = i(vpx)
    end
    if $loop = 2
      let i2 = i(vpc)
    end
    if $loop = 3
      let i2 = i(vpzp)
    end

    * ---- margin at every unity crossing ------------------------------------
    let t  = (v1 - i2)/(1 + i2 - v1)
    let tm = db(t)
    let tp = cph(t)*180/pi
    let f  = real(frequency)
    let k = 0
    let margin = 1000
    let unity = 0
    let gain = 0
    while k < length(tm) - 1
      if tm[k] > 0 & tm[k+1] <= 0
        let share = tm[k]/(tm[k] - tm[k+1])
        let crossing = 180 + tp[k] + share*(tp[k+1] - tp[k])
        if crossing < margin
          let margin = crossing
          let unity = 1e-6*f[k]*(f[k+1]/f[k])^share
        end
      end
      if f[k] <= 2e6 & f[k+1] > 2e6
        let share = log(2e6/f[k])/log(f[k+1]/f[k])
        let gain = 10^((tm[k] + share*(tm[k+1] - tm[k]))/20)
      end
      let k = k + 1
    end
    if tm[0] <= 0
      echo "Error: $name gain is below 1 at 10 kHz at $idc uA"
    end
    let pm_deg = min(pm_deg, margin)
    let {$name}_pm_deg_i{$idc} = margin
    let {$name}_unity_mhz_i{$idc} = unity
    let {$name}_gain_2mhz_i{$idc} = gain
    print {$name}_pm_deg_i{$idc} {$name}_unity_mhz_i{$idc} {$name}_gain_2mhz_i{$idc}
  end
end

* ==============================================================================
* Differential Z3 loop at codes 0 and 15
* ==============================================================================
alter ipdp dc = 2u
alter ipdn dc = 2u
alter @vpx[acmag] = 0
alter @vpc[acmag] = 0
alter @ipx[acmag] = 0
alter @ipc[acmag] = 0
foreach code 0 15
  let level = vddd*($code - 2*floor($code/2))
  alter vcode0 dc = $&level
  let level = vddd*(floor($code/2) - 2*floor($code/4))
  alter vcode1 dc = $&level
  let level = vddd*(floor($code/4) - 2*floor($code/8))
  alter vcode2 dc = $&level
  let level = vddd*floor($code/8)
  alter vcode3 dc = $&level
  op
  let tail_vds = v(vdd) - v(xdut.gt)

  alter @ipzp[acmag] = 0
  alter @ipzn[acmag] = 0
  alter @vpzp[acmag] = 1
  alter @vpzn[acmag] = -1
  ac dec 20 10k 1g
  let v1 = v(zrp)
  alter @vpzp[acmag] = 0
  alter @vpzn[acmag] = 0
  alter @ipzp[acmag] = 1
  alter @ipzn[acmag] = -1
  ac dec 20 10k 1g
  let i2 = i(vpzp)

  let t  = (v1 - i2)/(1 + i2 - v1)
  let tm = db(t)
  let tp = cph(t)*180/pi
  let f  = real(frequency)
  let k = 0
  let margin = 1000
  let unity = 0
  while k < length(tm) - 1
    if tm[k] > 0 & tm[k+1] <= 0
      let share = tm[k]/(tm[k] - tm[k+1])
      let crossing = 180 + tp[k] + share*(tp[k+1] - tp[k])
      if crossing < margin
        let margin = crossing
        let unity = 1e-6*f[k]*(f[k+1]/f[k])^share
      end
    end
    let k = k + 1
  end
  let pm_deg = min(pm_deg, margin)
  let zloop_pm_deg_c{$code} = margin
  let zloop_unity_mhz_c{$code} = unity
  let tail_vds_v_c{$code} = tail_vds
  print zloop_pm_deg_c{$code} zloop_unity_mhz_c{$code} tail_vds_v_c{$code}
end

print pm_deg
.endc

.end
