xloop testbench
* ==============================================================================
* xloop.sp  X3 loop gain of the input CCTA with the photodiode
* ==============================================================================

* ==============================================================================
* Fixture
* ==============================================================================
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tune_dac.spice
.include $ROOT/spice/ccta.spice

.options reltol=1e-4 method=gear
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

* ---- tail diode of U2 -------------------------------------------------------
XMtail2  itail2   itail2   vdd      vdd   sg13_hv_pmos  w=8u   l=2u

* ---- photodiode, cathode at vdd ----------------------------------------------
Ipd      vdd      iin      2u
Cpd      vdd      iin      2p
Rpd      vdd      iin      100meg

* In the biquad the LP loop returns the input DC less the 4.25 uA pre-cancel
* of XMxn10 through op1 of U2, which holds Z3 at vref. An ideal source stands
* in for it, so it adds no load on X3.

* ---- DC return of U2 ---------------------------------------------------------
Ilp      0        iin      2.25u

* ==============================================================================
* Device under test, wired as U3
* ==============================================================================
Xdut     vdd 0 vref iin brk z3 z3 x1 hp z3 itail3 vref vbn vcn vbp vcp
+        b3p b3p b3n b3n pd                                              ccta_in

* ---- Tian probe between x and xs ---------------------------------------------
Vprobe   iin      brk      dc 0  ac 1
Iprobe   0        brk      dc 0  ac 0

* ---- wire loads of the assembly ----------------------------------------------
XCwi     iin      0        cparasitic  c=20f
XCwx1    x1       0        cparasitic  c=10f
XCwz3    z3       0        cparasitic  c=5f
XCwhp    hp       0        cparasitic  c=10f
XCwvr    vref     0        cparasitic  c=20f
XCwpd    pd       0        cparasitic  c=10f

* ---- op2 into the next stage -------------------------------------------------
Rlhp     hp       lhp      1k
Clhp     hp       lhp      0.5p
Vlhp     lhp      0        1.5

* U1 loads op1 with its own X node. Its Z node is held at vref, the DC level
* of Z1 in the biquad, so that its pair runs balanced and on1 returns only
* its output impedance to X3, as in the assembly.

* ==============================================================================
* U1, the X load of op1
* ==============================================================================
XU1      vdd 0 vref x1 x1 z1 z1 x2 bp iin itail1 vref vbn vcn vbp vcp
+        b1p b1p b1n b1n                                                 ccta
Ez1      z1ref    0        vref     0     1
Vz1      z1       z1ref    0
Ex2      x2ref    0        vref     0     1
Vx2      x2       x2ref    0
Rlbp     bp       lbp      1k
Clbp     bp       lbp      0.5p
Vlbp     lbp      0        1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ==============================================================================
* Running state
* ==============================================================================
op
let bias_drop_v   = v(vdd) - v(xbias.ps)
let tail_vds_v    = v(vdd) - v(xdut.gt)
let tail_vds_u1_v = v(vdd) - v(xu1.gt)
let z3_offset_mv  = 1e3*(v(z3) - v(vref))
let x3_offset_mv  = 1e3*(v(iin) - v(vref))
print bias_drop_v tail_vds_v tail_vds_u1_v z3_offset_mv x3_offset_mv

* The limits are those of the biquad's running-state check. Z3 must sit
* within 100 mV of vref, 4 uA of unbalance at the pair.

if bias_drop_v >= 0.05 & bias_drop_v <= 0.40 & tail_vds_v >= 0.30 & tail_vds_u1_v >= 0.30 & abs(z3_offset_mv) <= 100 & abs(x3_offset_mv) <= 20

  * ============================================================================
  * Tian's two runs
  * ============================================================================
  ac dec 40 1k 1g
  wrdata xloop_v.txt v(brk) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  wrdata xloop_i.txt v(brk) i(vprobe)
else
  echo "Error: not the running state (bias drop, tail V_DS, Z3 or X3 level out of range)"
end
.endc

.end
