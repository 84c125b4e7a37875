* ==============================================================================
* ccta.spice  Integrating CCTA with regulated-cascode Z node
* ==============================================================================

.subckt ccta vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp
+ bpo bpg bno bng

* ---- error amplifier ---------------------------------------------------------
XMe1   ead   xs    eas   vss   sg13_hv_nmos  w=4u   l=1u
XMe2   vg    y     eas   vss   sg13_hv_nmos  w=4u   l=1u
XMel1  ead   ead   vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMel2  vg    ead   vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMet   eas   vbn   vss   vss   sg13_hv_nmos  w=3u   l=2u    ; 1.9 uA, X loop near 20 MHz

* The Miller current is drawn from X and not copied to Z, which gives the
* X-to-Z transfer a lead of w Cc / g_m(XMxp), about 0.02 rad at 2 MHz.
XCc    vg    vc          cap_cmim            w=10u  l=10u   ; 150 fF
XRc    vc    x     vss   rppd                w=0.5u l=70u   ; 36 kOhm, zero on the vg pole

* ---- X output stage ----------------------------------------------------------
XMxp   px    vg    vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u  ; 20 um2 for k_z, V_ov as at 7u/0.5u
XMxpc  x     vcp   px    vdd   sg13_hv_pmos  w=28u  l=1u    ng=4  ; two unit cascodes at 10 uA
XMxnc  x     vcn   nx    vss   sg13_hv_nmos  w=16u  l=1u    ng=2  ; two unit cascodes at 10 uA
XMxn1  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn2  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- Z copy, regulated cascodes ----------------------------------------------
XMzp   pz    vg    vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u
XMzpc  z     bpg   pz    vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMznc  z     bng   nz    vss   sg13_hv_nmos  w=8u   l=1u
XMzn1  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn2  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* Each booster is a follower for level shift and a weak common-source stage.
* The set point V_GS(a) - V_GS(f) holds the regulated drain near 0.4 V from
* its rail instead of at a full V_GS, to leave the Z node its swing.

* ---- NMOS booster ------------------------------------------------------------
XMbnf  vss   nz    sfn   sfn   sg13_hv_pmos  w=20u  l=1u    ng=2  ; wide follower, low V_SG
XMbns  sfn   vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XMbna  bno   sfn   vss   vss   sg13_hv_nmos  w=0.6u l=4u    ; weak, sets nz near 0.45 V
XMbnl  bno   vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XCbn   bno   vss         cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- PMOS booster ------------------------------------------------------------
XMbpf  vdd   pz    sfp   vss   sg13_hv_nmos  w=20u  l=1u    ng=2
XMbps  sfp   vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XMbpa  bpo   sfp   vdd   vdd   sg13_hv_pmos  w=1.2u l=4u    ; weak, sets pz near vdd - 0.4 V
XMbpl  bpo   vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XCbp   vdd   bpo         cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- transconductor ----------------------------------------------------------
XMtd   itail itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u
XMt    gt    itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u
XMg1   d1    zr    gt    gt    sg13_hv_pmos  w=4.4u l=1u    ; V_ov,eff near 0.37 V for HD2 with 3 uA DC
XMg2   d2    vref  gt    gt    sg13_hv_pmos  w=4.4u l=1u

* The mirrors are wide-swing cascodes so that every copy sees the same 0.4 V
* drain voltage as its diode.

* ---- NMOS mirrors ------------------------------------------------------------
* 7u/1.4u, twice the area of 5u/1u at the same W/L: XMk11 against XMk12 sets
* the LP DC gain, and 5u/1u gave 0.17 dB of sigma over 30 samples.
XMn1   n1    d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMn1c  d1    vcn   n1    vss   sg13_hv_nmos  w=8u   l=1u
XMn2   n2    d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMn2c  d2    vcn   n2    vss   sg13_hv_nmos  w=8u   l=1u
XMk11  k11   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk11c op1   vcn   k11   vss   sg13_hv_nmos  w=8u   l=1u
XMk12  k12   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk12c op2   vcn   k12   vss   sg13_hv_nmos  w=8u   l=1u
XMk13  k13   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk13c pt1   vcn   k13   vss   sg13_hv_nmos  w=8u   l=1u
XMk21  k21   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk21c on1   vcn   k21   vss   sg13_hv_nmos  w=8u   l=1u
XMk22  k22   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk22c pt2   vcn   k22   vss   sg13_hv_nmos  w=8u   l=1u

* ---- PMOS mirrors ------------------------------------------------------------
XMp1   p1    pt1   vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMp1c  pt1   vcp   p1    vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs31  s31   pt1   vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs31c on1   vcp   s31   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMp2   p2    pt2   vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMp2c  pt2   vcp   p2    vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs11  s11   pt2   vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs11c op1   vcp   s11   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs12  s12   pt2   vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs12c op2   vcp   s12   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2

* ---- integrating capacitor -------------------------------------------------
* Top plate on Z, bottom plate on vss. No lead resistor is fitted, because the
* blocks measured in the biquad give a net lead at 2 MHz, not a lag.
XCint  z     vss         cap_cmim            w=47.15u l=47.15u ; 3.33 pF, code 6 at 2.0 MHz

.ends
