dacmatch testbench
* ==============================================================================
* dacmatch.sp  Match of the three tail currents of tune_dac
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/bias.spice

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

* ---- bias, en high -----------------------------------------------------------
Xbias    vdd 0 vdd_d vdd_d vref vbn vcn vbp vcp iref pd                 bias

* Newton and the stepping methods miss the running bias at fast from zero, so
* its lines start near their tt levels.
.nodeset v(vbn)=0.75 v(vcn)=1.2 v(iref)=0.75 v(vbp)={vdd-0.85} v(vcp)={vdd-1.35}
.nodeset v(xbias.ps)={vdd-0.13} v(xbias.r1m)={vdd-0.065}

* ==============================================================================
* Device under test
* ==============================================================================
Xdac     vdd 0 vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3  tune_dac

* Each tail runs into the PMOS tail diode of its CCTA (XMtd of ccta).

* ---- tail diodes -------------------------------------------------------------
Vtail1   load1    itail1   0
Vtail2   load2    itail2   0
Vtail3   load3    itail3   0
XMtd1    load1    load1    vdd      vdd   sg13_hv_pmos  w=8u   l=2u
XMtd2    load2    load2    vdd      vdd   sg13_hv_pmos  w=8u   l=2u
XMtd3    load3    load3    vdd      vdd   sg13_hv_pmos  w=8u   l=2u

.control
set num_threads=1

* The transient fallback is switched off, so that an operating point that
* Newton and the stepping methods cannot reach aborts the run.
optran 1 1 1 0 1u 0

* ==============================================================================
* Measurement
* ==============================================================================
* Vectors made before the first op belong to the constant plot and outlive
* every analysis. The mismatch draw of the run holds across every alter.
let spread_pct  = 0
let level       = 0
let high        = 0
let low         = 0
let average     = 0
let spread      = 0
let pin_min_v   = 10
let tail0       = 0
let tail6       = 0
let tail15      = 0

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
  op

  * ---- spread of this code ---------------------------------------------------
  let high = max(max(i(vtail1), i(vtail2)), i(vtail3))
  let low = min(min(i(vtail1), i(vtail2)), i(vtail3))
  let average = (i(vtail1) + i(vtail2) + i(vtail3))/3
  let spread = 100*(high - low)/average
  if spread > -1 & spread < 1e30
  else
    echo "Error: the tail spread is not a finite number at code $code"
  end
  let spread_pct = max(spread_pct, spread)
  let pin_min_v = min(pin_min_v, min(min(v(itail1), v(itail2)), v(itail3)))
  let tail{$code} = average
  let spread_code{$code}_pct = spread
  let tail1_code{$code}_ua = i(vtail1)*1e6
  let tail2_code{$code}_ua = i(vtail2)*1e6
  let tail3_code{$code}_ua = i(vtail3)*1e6
  let iref_code{$code}_v = v(iref)
  print spread_code{$code}_pct iref_code{$code}_v
  print tail1_code{$code}_ua tail2_code{$code}_ua tail3_code{$code}_ua
end

* The tail is I_u (N0 + code) with N0 = 9. The unit found from codes 0 and 15
* must predict code 6 within a quarter unit and give N0 within one unit, or a
* level shifter or a group holds the wrong state and the spread belongs to
* another code.

* ---- running-state check -----------------------------------------------------
let unit = (tail15 - tail0)/15
let code_error = abs(tail6 - tail0 - 6*unit)/unit
let always_on = tail0/unit
if unit > 0 & code_error < 0.25 & abs(always_on - 9) < 1
else
  echo "Error: the tails do not follow the code, $&code_error units off, N0 of $&always_on"
end
let unit_ua = unit*1e6
print unit_ua always_on pin_min_v

print spread_pct
.endc

.end
