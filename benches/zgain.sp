zgain testbench
* ==============================================================================
* zgain.sp  DC gain g_m R_Z of the integrating CCTA
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tune_dac.spice

* A 20 mV step at 13 GOhm moves the Z current by 1.5 pA, so the current
* tolerance sits well below the default abstol of 1 pA.
.options reltol=1e-6 abstol=1e-16 vntol=1e-9
.csparam vddd = {vddd}

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddd     vdd_d    0        {vddd}

* ---- code pins ---------------------------------------------------------------
Vcode0   drive0   0        0
Vcode1   drive1   0        0
Vcode2   drive2   0        0
Vcode3   drive3   0        0
Rcode0   drive0   code0    1k
Rcode1   drive1   code1    1k
Rcode2   drive2   code2    1k
Rcode3   drive3   code3    1k

* ---- bias and tail DAC -------------------------------------------------------
Xbias    vdd 0 vdd_d vdd_d vref vbn vcn vbp vcp iref pd                 bias
Xdac     vdd 0 vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3  tune_dac
Vtail    itail    itail2   0

* ---- tail diode of U3 -------------------------------------------------------
XMtail3  itail3   itail3   vdd      vdd   sg13_hv_pmos  w=8u   l=2u

* ==============================================================================
* Device under test, wired as U2
* ==============================================================================
Xdut     vdd 0 vref x x z z op1 op2 0 itail vref vbn vcn vbp vcp
+        bp bp bn bn                                                     ccta

* ---- Z held at the DC level --------------------------------------------------
Ez       zref     0        vref     0     1
Vz       z        zref     0

* op1 sinks 2 uA at the DC level, which would pull the bias divider itself,
* so X3 is modelled by a copy of vref.

* ---- op1 into X3 -------------------------------------------------------------
Eop1     op1ref   0        vref     0     1
Vop1     op1      op1ref   0

* ---- op2 into the next stage -------------------------------------------------
Rload    op2      load     1k
Cload    op2      load     0.5p
Vload    load     0        1.5

* A second copy on the U1 tail records R_Z of the plain cascodes. Its cascode
* gates are held at the booster outputs of the first copy, so both run at
* the same bias and only the boosters' loop gain is missing.

* ==============================================================================
* Plain-cascode copy
* ==============================================================================
Xplain   vdd 0 vref xp xp zp zp op1p op2p 0 itailp vref vbn vcn vbp vcp
+        bpfree bphold bnfree bnhold                                     ccta
Vtailp   itailp   itail1   0
Vbphold  bphold   0        {vdd - 1.2}
Vbnhold  bnhold   0        1.2
Vzp      zp       zref     0
Vop1p    op1p     op1ref   0
Rloadp   op2p     loadp    1k
Cloadp   op2p     loadp    0.5p
Vloadp   loadp    0        1.5

.control
set num_threads=1

* The transient fallback is switched off, so that an operating point that
* Newton and the stepping methods cannot reach aborts the run.
optran 1 1 1 0 1u 0

* ==============================================================================
* Measurement
* ==============================================================================
* Vectors made before the first op belong to the constant plot and outlive
* every analysis.
let i_dc          = 2u
let step          = 10m
let gm_rz         = 1e30
let gm_rz_plain   = 1e30
let gm_vref       = 0
let level         = 0
let offset        = 0
let op1_high      = 0
let op1_low       = 0
let z_high        = 0
let z_low         = 0
let hold_p        = 0
let hold_n        = 0
let gm            = 0
let rz            = 0
let gain          = 0
let rz_plain      = 0
let gain_plain    = 0
let tail_current  = 0
let tail0         = 0
let tail6         = 0
let tail15        = 0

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

  * The extracted cell keeps no device names, so g_m at vref comes from two
  * points of the deck itself. It places Z at vref - I_dc/g_m, the level at
  * which the LP loop holds Z2 with 2 uA of input DC.

  * ---- g_m at vref -----------------------------------------------------------
  alter vz dc = $&step
  op
  let op1_high = i(vop1)
  let offset = -step
  alter vz dc = $&offset
  op
  let op1_low = i(vop1)
  let gm_vref = (op1_high - op1_low)/(2*step)
  if gm_vref > 0 & gm_vref < 1
  else
    echo "Error: g_m at vref is $&gm_vref S at code $code"
  end

  * ---- steps about the DC level ----------------------------------------------
  let offset = -i_dc/gm_vref + step
  alter vz dc = $&offset
  alter vzp dc = $&offset
  op
  let op1_high = i(vop1)
  let z_high = i(vz)
  let offset = -i_dc/gm_vref - step
  alter vz dc = $&offset
  alter vzp dc = $&offset
  op
  let op1_low = i(vop1)
  let z_low = i(vz)
  let tail_current = i(vtail)
  let gm = (op1_high - op1_low)/(2*step)
  let rz = 2*step/(z_low - z_high)
  let gain = (op1_high - op1_low)/(z_low - z_high)

  * ---- boosters disabled -----------------------------------------------------
  let offset = -i_dc/gm_vref
  alter vz dc = $&offset
  alter vzp dc = $&offset
  op
  let hold_p = v(bp)
  let hold_n = v(bn)
  alter vbphold dc = $&hold_p
  alter vbnhold dc = $&hold_n
  let offset = -i_dc/gm_vref + step
  alter vz dc = $&offset
  alter vzp dc = $&offset
  op
  let op1_high = i(vop1p)
  let z_high = i(vzp)
  let offset = -i_dc/gm_vref - step
  alter vz dc = $&offset
  alter vzp dc = $&offset
  op
  let op1_low = i(vop1p)
  let z_low = i(vzp)
  let rz_plain = 2*step/(z_low - z_high)
  let gain_plain = (op1_high - op1_low)/(z_low - z_high)

  * A NaN fails both comparisons and takes the error branch. A negative
  * figure is left to the specification.

  * ---- figures of this code --------------------------------------------------
  foreach figure gm rz gain rz_plain gain_plain
    if $figure > -1e30 & $figure < 1e30
    else
      echo "Error: $figure is not a finite number at code $code"
    end
  end
  let gm_rz = min(gm_rz, gain)
  let gm_rz_plain = min(gm_rz_plain, gain_plain)
  let tail{$code} = tail_current
  let gm_rz_code{$code} = gain
  let gm_rz_plain_code{$code} = gain_plain
  let gm_code{$code}_us = gm*1e6
  let rz_code{$code}_gohm = rz*1e-9
  let rz_plain_code{$code}_gohm = rz_plain*1e-9
  let tail_code{$code}_ua = tail_current*1e6
  print gm_rz_code{$code} gm_rz_plain_code{$code}
  print gm_code{$code}_us rz_code{$code}_gohm rz_plain_code{$code}_gohm
  print tail_code{$code}_ua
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

print gm_rz gm_rz_plain
.endc

.end
