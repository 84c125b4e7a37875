* ==============================================================================
* ccta_in.spice  Input CCTA for the photodiode node
* ==============================================================================

.subckt ccta_in vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp
+ bpo bpg bno bng pd

* ---- error amplifier ---------------------------------------------------------
XMe1   ead   xs    eas   vss   sg13_hv_nmos  w=4u   l=1u
XMe2   vg    y     eas   vss   sg13_hv_nmos  w=4u   l=1u
XMel1  ead   ead   vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMel2  vg    ead   vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMet   eas   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; 5 uA, X loop near 10 MHz into 2.5 pF

XCc    vg    vc          cap_cmim            w=22u  l=22u   ; 730 fF, X loop margin at fast
XRc    vc    x     vss   rppd                w=0.5u l=4u    ; 2.1 kOhm, nulls the Miller zero

* ---- X output stage ----------------------------------------------------------
XMxp   px    vg    vdd   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4  ; 45 uA, g_m for the photodiode load
XMxpc  x     vcp   px    vdd   sg13_hv_pmos  w=126u l=1u    ng=18 ; nine unit cascodes at 45 uA
XMxnc  x     vcn   nx    vss   sg13_hv_nmos  w=72u  l=1u    ng=9  ; nine unit cascodes at 45 uA
* XMxn10 makes the X side sink 4.25 uA more than the Z side, so that much of
* the photocurrent's DC is taken before the loops. The U2 pair then runs near
* balance for 2 to 3 uA of input DC instead of off balance by I_dc/g_m, and
* LP carries I_dc - 4.25 uA.
XMxn1  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn2  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn3  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn4  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn5  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn6  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn7  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn8  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn9  nx    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn10 nx    vbn   vss   vss   sg13_hv_nmos  w=6.8u l=2u    ; 4.25 uA pre-cancel of the input DC

* In power-down the photodiode keeps delivering current. The sink takes it to
* vss, so that no p+ drain on X forward-biases into its n-well.

* ---- power-down sink ---------------------------------------------------------
XMpd   x     pd    vss   vss   sg13_hv_nmos  w=1u   l=1u    ; 20 mV at 5 uA, 6 pA off at fast

* ---- Z copy, regulated cascodes ----------------------------------------------
XMzp   pz    vg    vdd   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4
XMzpc  z     bpg   pz    vdd   sg13_hv_pmos  w=8u   l=0.5u  ; small drain keeps Z3 light
XMznc  z     bng   nz    vss   sg13_hv_nmos  w=4u   l=0.5u  ; small drain keeps Z3 light
XCz    z     vss         cap_cmim            w=10u  l=10u   ; 150 fF, Z3 loop margin over the drawn mirror nodes
XMzn1  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn2  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn3  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn4  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn5  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn6  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn7  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn8  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn9  nz    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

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
XMg1   d1    zr    gt    gt    sg13_hv_pmos  w=4u   l=0.5u  ; small gate keeps Z3 light
XMg2   d2    vref  gt    gt    sg13_hv_pmos  w=4u   l=0.5u

* Short mirrors keep the follower fast. Their matching sets the follower gain
* k3, which enters Q with half its error, and the code absorbs only its effect
* on f0. Source resistors carry the matching in place of gate area, which would
* put a pole on d1 and pt1 inside the Z3 loop. Every cascode is alike, so the
* outputs see the same V_DS and k3 stays put over codes and corners. a3 sits
* 10% above b3, which centres Q at tt through k3 and leaves the BP gain at f0,
* set by U1 alone, where it was.

* ---- NMOS mirrors ------------------------------------------------------------
XMn1   n1    d1    n1s   vss   sg13_hv_nmos  w=2.5u l=0.5u
XMn1c  d1    vcn   n1    vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2  ; low V_GS, room for the drop
XRn1   n1s   vss   vss   rppd                w=1u   l=50u   ; 13 kOhm, 0.1 V at 7.4 uA
XMn2   n2    d2    n2s   vss   sg13_hv_nmos  w=2.5u l=0.5u
XMn2c  d2    vcn   n2    vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRn2   n2s   vss   vss   rppd                w=1u   l=50u
XMk11  k11   d1    k11s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk11c op1   vcn   k11   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk11  k11s  vss   vss   rppd                w=1u   l=50u
XMk12  k12   d1    k12s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk12c op2   vcn   k12   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk12  k12s  vss   vss   rppd                w=1u   l=50u
XMk13  k13   d1    k13s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk13c pt1   vcn   k13   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk13  k13s  vss   vss   rppd                w=1u   l=50u
XMk21  k21   d2    k21s  vss   sg13_hv_nmos  w=2.75u l=0.5u ; a3 10% above b3 centres Q at tt
XMk21c on1   vcn   k21   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk21  k21s  vss   vss   rppd                w=1u   l=44.77u
XMk22  k22   d2    k22s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk22c pt2   vcn   k22   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk22  k22s  vss   vss   rppd                w=1u   l=50u

* ---- PMOS mirrors ------------------------------------------------------------
XMp1   p1    pt1   p1s   vdd   sg13_hv_pmos  w=4u   l=0.5u
XMp1c  pt1   vcp   p1    vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRp1   vdd   p1s   vss   rppd                w=1u   l=30u   ; 7.8 kOhm
XMs31  s31   pt1   s31s  vdd   sg13_hv_pmos  w=4.4u l=0.5u
XMs31c on1   vcp   s31   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs31  vdd   s31s  vss   rppd                w=1u   l=26.86u
XMp2   p2    pt2   p2s   vdd   sg13_hv_pmos  w=4u   l=0.5u
XMp2c  pt2   vcp   p2    vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRp2   vdd   p2s   vss   rppd                w=1u   l=30u
XMs11  s11   pt2   s11s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs11c op1   vcp   s11   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs11  vdd   s11s  vss   rppd                w=1u   l=30u
XMs12  s12   pt2   s12s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs12c op2   vcp   s12   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs12  vdd   s12s  vss   rppd                w=1u   l=30u

.ends
