* ==============================================================================
* pilot_bpf_diff.spice  Differential two-loop CCTA band-pass, assembly
* ==============================================================================

.subckt pilot_bpf_diff vdd vss vdd_d iinp iinn hpp hpn bpp bpn lpp lpn
+ code0 code1 code2 code3 en

* ---- bias and tuning ---------------------------------------------------------
Xbias  vdd vss vdd_d en vref vbn vcn vbp vcp iref pd                     bias
Xdac   vdd vss vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3   tune_dac

* Each output pair carries +g_m (V_Z+ - V_Z-) on its p wire and the negative
* on its n wire. A negative output is the pair with its wires swapped.

* Every loop inside a CCTA passes through a port pair that is joined here by
* one net: x with xs, z with zr, each booster output with its cascode gate,
* each Z node with its common-mode sense gate, and cmo with cmg.

* ---- U3, input follower ------------------------------------------------------
XU3    vdd vss vref iinp iinn iinp iinn z3p z3n z3p z3n
+      x1p x1n hpp hpn z3n z3p itail3 vref vbn vcn vbp vcp
+      b3pp b3pp b3np b3np b3pn b3pn b3nn b3nn
+      z3p z3n vref c3 c3 pd                                             fdccta_in

* ---- U1, first integrator ----------------------------------------------------
XU1    vdd vss vref x1p x1n x1p x1n z1p z1n z1p z1n
+      x2p x2n bpp bpn iinn iinp itail1 vref vbn vcn vbp vcp
+      b1pp b1pp b1np b1np b1pn b1pn b1nn b1nn
+      z1p z1n vref c1 c1                                                fdccta

* The spare pair of U2 is tied to vss, as on1 of U2 is in pilot_bpf.

* ---- U2, second integrator ---------------------------------------------------
XU2    vdd vss vref x2p x2n x2p x2n z2p z2n z2p z2n
+      iinp iinn lpp lpn vss vss itail2 vref vbn vcn vbp vcp
+      b2pp b2pp b2np b2np b2pn b2pn b2nn b2nn
+      z2p z2n vref c2 c2                                                fdccta

* ---- wire loads --------------------------------------------------------------
XCwip  iinp  vss   cparasitic  c=20f
XCwin  iinn  vss   cparasitic  c=20f
XCwx1p x1p   vss   cparasitic  c=10f
XCwx1n x1n   vss   cparasitic  c=10f
XCwx2p x2p   vss   cparasitic  c=10f
XCwx2n x2n   vss   cparasitic  c=10f
XCwz1p z1p   vss   cparasitic  c=10f
XCwz1n z1n   vss   cparasitic  c=10f
XCwz2p z2p   vss   cparasitic  c=10f
XCwz2n z2n   vss   cparasitic  c=10f
XCwz3p z3p   vss   cparasitic  c=5f
XCwz3n z3n   vss   cparasitic  c=5f
XCwhpp hpp   vss   cparasitic  c=10f
XCwhpn hpn   vss   cparasitic  c=10f
XCwbpp bpp   vss   cparasitic  c=10f
XCwbpn bpn   vss   cparasitic  c=10f
XCwlpp lpp   vss   cparasitic  c=10f
XCwlpn lpn   vss   cparasitic  c=10f
XCwvr  vref  vss   cparasitic  c=40f
XCwpd  pd    vss   cparasitic  c=10f

.ends
