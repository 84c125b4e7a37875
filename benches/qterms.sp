qterms testbench
* ==============================================================================
* qterms.sp  Copy gains and transconductances that set Q
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/tune_dac.spice

.options reltol=1e-5
.csparam vddd = {vddd}

* The bias lines are sources at the levels that the bias cell gives at tt, so
* that its own mismatch, which all three stages share, stays out. The deck is
* meant for tt only.

* ---- supplies and bias lines -------------------------------------------------
Vdd      vdd      0        {vdd}
Vddd     vdd_d    0        {vddd}
Vref     vref     0        1.485
Vbn      vbn      0        0.744
Vcn      vcn      0        1.233
Vbp      vbp      0        2.439
Vcp      vcp      0        1.932
Iref     vdd      iref     4.976u

* Newton alone can settle a mismatch sample with an X loop or a booster in a
* dead state, so the loop nets start at their running levels.
.nodeset v(x1)=1.485 v(x2)=1.485 v(x3)=1.485 v(b1p)=1.839 v(b1n)=1.390
.nodeset v(b2p)=1.839 v(b2n)=1.390 v(b3p)=1.663 v(b3n)=1.514
.nodeset v(t1)=2.143 v(t2)=2.143 v(t3)=2.140

* ---- code 6 ------------------------------------------------------------------
Vcode0   code0    0        0
Vcode1   code1    0        {vddd}
Vcode2   code2    0        {vddd}
Vcode3   code3    0        0
Xdac     vdd 0 vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3  tune_dac

* Every terminal that carries a signal in the biquad is held by a source at
* a buffered copy of vref or at the output level, so each current is read
* from its source and none of them loads the vref divider.
Ehold    hold     0        vref     0     1

* ==============================================================================
* U1 and U2
* ==============================================================================
XU1      vdd 0 vref x1 x1 z1 z1 op11 op21 on11 t1 vref vbn vcn vbp vcp
+        b1p b1p b1n b1n                                                 ccta
XU2      vdd 0 vref x2 x2 z2 z2 op12 op22 on12 t2 vref vbn vcn vbp vcp
+        b2p b2p b2n b2n                                                 ccta
Vt1      t1       itail1   0
Vt2      t2       itail2   0
Ix1      x1       0        dc 0 ac 0
Ix2      x2       0        dc 0 ac 0
Vz1      z1       hold     dc 0 ac 0
Vz2      z2       hold     dc 0 ac 0
Vop11    op11     hold     0
Vop21    op21     out      0
Von11    on11     hold     0
Vop12    op12     hold     0
Vop22    op22     out      0
Von12    on12     hold     0
Vout     out      0        1.5

* ==============================================================================
* U3, opened at Z3
* ==============================================================================
XU3      vdd 0 vref x3 x3 z3 z3 op13 op23 on13 t3 vref vbn vcn vbp vcp
+        b3p b3p b3n b3n 0                                               ccta_in
Vt3      t3       itail3   0
Ix3      vdd      x3       dc 2u ac 0
Vz3      z3       hold     dc 0 ac 0
Vop13    op13     hold     0
Vop23    op23     out      0
Von13    on13     hold     0

.control
set num_threads=1
optran 1 1 1 1n 6u 3u

* Every gain is the ratio of two small-signal currents at 10 Hz, from one
* operating point. Each instance has every terminal held, so the sources of
* one run do not reach each other's readings. Vectors made before the first
* analysis belong to the constant plot and outlive every analysis.

* ---- constant plot -----------------------------------------------------------
foreach name kz1 kz2 kz3 gb1 ga1 gb2 gb3 ga3 tail1 tail2 c1 c2
  let $name = 0
end

* ---- operating point ---------------------------------------------------------
op
let tail1 = abs(i(vt1))
let tail2 = abs(i(vt2))

* ==============================================================================
* Copy gains X to Z
* ==============================================================================
alter ix1 acmag = 1
alter ix2 acmag = 1
alter ix3 acmag = 1
ac lin 1 10 10
let kz1 = abs(i(vz1))
let kz2 = abs(i(vz2))
let kz3 = abs(i(vz3))

* ==============================================================================
* Output transconductances
* ==============================================================================
alter ix1 acmag = 0
alter ix2 acmag = 0
alter ix3 acmag = 0
alter vz1 acmag = 1
alter vz2 acmag = 1
alter vz3 acmag = 1
ac lin 1 10 10
let gb1 = abs(i(vop11))
let ga1 = abs(i(von11))
let gb2 = abs(i(vop12))
let gb3 = abs(i(vop13))
let ga3 = abs(i(von13))

* ==============================================================================
* Integrating capacitors
* ==============================================================================
ac lin 1 2meg 2meg
let c1 = abs(imag(i(vz1)))/(2*pi*2e6)
let c2 = abs(imag(i(vz2)))/(2*pi*2e6)

* The follower gain of U3 and Q by the loop equation, from the same sample.

* ---- figures -----------------------------------------------------------------
let k3 = gb3*kz3/ga3
let q = sqrt(gb1*gb2)/ga1*sqrt(kz2*c1/(k3*kz1*c2))
let kz1_ratio = kz1
let kz2_ratio = kz2
let kz3_ratio = kz3
let ga1_us = ga1*1e6
let gb1_us = gb1*1e6
let gb2_us = gb2*1e6
let ga3_us = ga3*1e6
let gb3_us = gb3*1e6
let b1_over_a1 = gb1/ga1
let b3_over_a3 = gb3/ga3
let gb2_over_gb1 = gb2/gb1
let tail2_over_tail1 = tail2/tail1
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c1_over_c2 = c1/c2
foreach figure kz1_ratio kz2_ratio kz3_ratio ga1_us gb1_us gb2_us ga3_us gb3_us k3 q c1_pf c2_pf
  if $figure > 0 & $figure < 1e30
  else
    echo "Error: $figure is not a positive finite number"
  end
end

* A copy gain far from one means a dead loop, not a mismatch sample.
foreach figure kz1_ratio kz2_ratio kz3_ratio k3
  if $figure > 0.8 & $figure < 1.25
  else
    echo "Error: $figure is $&$figure, not the running state"
  end
end
print kz1_ratio kz2_ratio kz3_ratio
print ga1_us gb1_us gb2_us ga3_us gb3_us
print b1_over_a1 b3_over_a3 gb2_over_gb1 tail2_over_tail1
print c1_pf c2_pf c1_over_c2 k3 q
.endc

.end
