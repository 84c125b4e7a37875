* ==============================================================================
* pilot_bpf.spice  Two-loop CCTA band-pass, assembly
* ==============================================================================

.subckt pilot_bpf vdd vss vdd_d iin hp bp lp code0 code1 code2 code3 en

* ---- bias and tuning ---------------------------------------------------------
Xbias  vdd vss vdd_d en vref vbn vcn vbp vcp iref pd                     bias
Xdac   vdd vss vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3   tune_dac

* pd is high while en is low. It turns the bias off and lets the sink of U3
* take the photocurrent from iin to vss.

* Every loop inside a CCTA passes through a port pair that is joined here by
* one net: x with xs, bpo with bpg and bno with bng.

* ---- U3, input follower ------------------------------------------------------
XU3    vdd vss vref iin iin z3 z3 x1 hp z3 itail3 vref vbn vcn vbp vcp
+      b3p b3p b3n b3n pd                                                ccta_in

* ---- U1, first integrator ----------------------------------------------------
XU1    vdd vss vref x1 x1 z1 z1 x2 bp iin itail1 vref vbn vcn vbp vcp
+      b1p b1p b1n b1n                                                   ccta

* The spare on1 of U2 is tied to vss. Only its own NMOS cascode leaves
* saturation, and the copy current it carries flows to ground.

* ---- U2, second integrator ---------------------------------------------------
XU2    vdd vss vref x2 x2 z2 z2 iin lp vss itail2 vref vbn vcn vbp vcp
+      b2p b2p b2n b2n                                                   ccta

* ---- wire loads --------------------------------------------------------------
XCwi   iin   vss   cparasitic  c=20f
XCwx1  x1    vss   cparasitic  c=10f
XCwx2  x2    vss   cparasitic  c=10f
XCwz1  z1    vss   cparasitic  c=10f
XCwz2  z2    vss   cparasitic  c=10f
XCwz3  z3    vss   cparasitic  c=5f
XCwhp  hp    vss   cparasitic  c=10f
XCwbp  bp    vss   cparasitic  c=10f
XCwlp  lp    vss   cparasitic  c=10f
XCwvr  vref  vss   cparasitic  c=20f
XCwpd  pd    vss   cparasitic  c=10f

.ends
