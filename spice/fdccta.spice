* ==============================================================================
* fdccta.spice  Fully differential integrating CCTA with common-mode feedback
* ==============================================================================

.subckt fdccta vdd vss y xp xn xsp xsn zp zn zrp zrn op1p op1n op2p op2n op3p op3n
+ itail vref vbn vcn vbp vcp bpop bpgp bnop bngp bpon bpgn bnon bngn cmp cmn cmr cmo cmg

* Each half repeats the CCII of ccta device for device, with its integrating
* capacitor. vref is not used inside, because the pair takes Z+ against Z-
* and the common-mode feedback takes its reference at cmr.

* ==============================================================================
* Half p, X+ to Z+
* ==============================================================================

* ---- error amplifier ---------------------------------------------------------
XMe1p  eadp  xsp   easp  vss   sg13_hv_nmos  w=4u   l=1u    ; as ccta
XMe2p  vgp   y     easp  vss   sg13_hv_nmos  w=4u   l=1u
XMel1p eadp  eadp  vdd   vdd   sg13_hv_pmos  w=4u   l=1u    ; as ccta
XMel2p vgp   eadp  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMetp  easp  vbn   vss   vss   sg13_hv_nmos  w=3u   l=2u    ; 1.9 uA, X loop near 20 MHz
XCcp   vgp   vcpx        cap_cmim            w=10u  l=10u   ; 150 fF, its lead on the X-to-Z copy sets Q
XRcp   vcpx  xp    vss   rppd                w=0.5u l=70u   ; 36 kOhm, zero on the vg pole

* ---- X output stage ----------------------------------------------------------
XMxpp  pxp   vgp   vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u  ; 20 um2 for k_z, V_ov as at 7u/0.5u
XMxpcp xp    vcp   pxp   vdd   sg13_hv_pmos  w=28u  l=1u    ng=4  ; two unit cascodes at 10 uA
XMxncp xp    vcn   nxp   vss   sg13_hv_nmos  w=16u  l=1u    ng=2  ; two unit cascodes at 10 uA
XMxn1p nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; N unit, 5 uA
XMxn2p nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- Z copy, regulated cascodes ----------------------------------------------
XMzpp  pzp   vgp   vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u  ; matches XMxpp
XMzpcp zp    bpgp  pzp   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2  ; unit cascode pair at 10 uA
XMzncp zp    bngp  nzp   vss   sg13_hv_nmos  w=8u   l=1u    ; unit cascode
XMzn1p nzp   cmg   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; N unit, 5 uA, on the common-mode diode
XMzn2p nzp   cmg   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- NMOS booster ------------------------------------------------------------
XMbnfp vss   nzp   sfnp  sfnp  sg13_hv_pmos  w=20u  l=1u    ng=2  ; wide follower, low V_SG
XMbnsp sfnp  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u    ; half P unit
XMbnap bnop  sfnp  vss   vss   sg13_hv_nmos  w=0.6u l=4u    ; weak, sets nzp near 0.45 V
XMbnlp bnop  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u    ; half P unit
XCbnp  bnop  vss         cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- PMOS booster ------------------------------------------------------------
XMbpfp vdd   pzp   sfpp  vss   sg13_hv_nmos  w=20u  l=1u    ng=2  ; wide follower
XMbpsp sfpp  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u    ; half N unit
XMbpap bpop  sfpp  vdd   vdd   sg13_hv_pmos  w=1.2u l=4u    ; weak, sets pzp near vdd - 0.4 V
XMbplp bpop  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u    ; half N unit
XCbpp  vdd   bpop        cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- integrating capacitor ---------------------------------------------------
XCintp zp    vss         cap_cmim            w=47u    l=47u    ; 3.31 pF, ccta's less the sense gates on Z

* ==============================================================================
* Half n, X- to Z-
* ==============================================================================

* ---- error amplifier ---------------------------------------------------------
XMe1n  eadn  xsn   easn  vss   sg13_hv_nmos  w=4u   l=1u    ; as ccta
XMe2n  vgn   y     easn  vss   sg13_hv_nmos  w=4u   l=1u
XMel1n eadn  eadn  vdd   vdd   sg13_hv_pmos  w=4u   l=1u    ; as ccta
XMel2n vgn   eadn  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMetn  easn  vbn   vss   vss   sg13_hv_nmos  w=3u   l=2u    ; 1.9 uA, X loop near 20 MHz
XCcn   vgn   vcnx        cap_cmim            w=10u  l=10u   ; 150 fF, its lead on the X-to-Z copy sets Q
XRcn   vcnx  xn    vss   rppd                w=0.5u l=70u   ; 36 kOhm, zero on the vg pole

* ---- X output stage ----------------------------------------------------------
XMxpn  pxn   vgn   vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u  ; 20 um2 for k_z, V_ov as at 7u/0.5u
XMxpcn xn    vcp   pxn   vdd   sg13_hv_pmos  w=28u  l=1u    ng=4  ; two unit cascodes at 10 uA
XMxncn xn    vcn   nxn   vss   sg13_hv_nmos  w=16u  l=1u    ng=2  ; two unit cascodes at 10 uA
XMxn1n nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; N unit, 5 uA
XMxn2n nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- Z copy, regulated cascodes ----------------------------------------------
XMzpn  pzn   vgn   vdd   vdd   sg13_hv_pmos  w=17u  l=1.2u  ; matches XMxpn
XMzpcn zn    bpgn  pzn   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2  ; unit cascode pair at 10 uA
XMzncn zn    bngn  nzn   vss   sg13_hv_nmos  w=8u   l=1u    ; unit cascode
XMzn1n nzn   cmg   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; N unit, 5 uA, on the common-mode diode
XMzn2n nzn   cmg   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- NMOS booster ------------------------------------------------------------
XMbnfn vss   nzn   sfnn  sfnn  sg13_hv_pmos  w=20u  l=1u    ng=2  ; wide follower, low V_SG
XMbnsn sfnn  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u    ; half P unit
XMbnan bnon  sfnn  vss   vss   sg13_hv_nmos  w=0.6u l=4u    ; weak, sets nzn near 0.45 V
XMbnln bnon  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u    ; half P unit
XCbnn  bnon  vss         cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- PMOS booster ------------------------------------------------------------
XMbpfn vdd   pzn   sfpn  vss   sg13_hv_nmos  w=20u  l=1u    ng=2  ; wide follower
XMbpsn sfpn  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u    ; half N unit
XMbpan bpon  sfpn  vdd   vdd   sg13_hv_pmos  w=1.2u l=4u    ; weak, sets pzn near vdd - 0.4 V
XMbpln bpon  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u    ; half N unit
XCbpn  vdd   bpon        cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- integrating capacitor ---------------------------------------------------
XCintn zn    vss         cap_cmim            w=47u    l=47u    ; 3.31 pF, ccta's less the sense gates on Z

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* Two PMOS pairs compare cmp and cmn with cmr, and their reference drains sum
* into the cascoded diode at cmo. Both units of each Z sink hang on cmg, so a
* rise of the Z common mode raises each sink by twice g_m of one sense device
* times the rise, and the loop crosses near 2 g_m/(2 pi C). Its only other
* pole is cmo, one diode against four unit gates, far above that crossing.
* The sense drains run into a matching stack, so both sides of each pair see
* the same V_DS.

* The Z sinks sit at nz, which their boosters hold between 0.35 V and 0.72 V
* over the corners, while the diode sits under vcn. The wide cascode lifts
* nco toward nz, because the g_ds of the sinks on that difference is the
* imbalance that the loop must hold with a common-mode offset.

* ---- sense pairs -------------------------------------------------------------
XMct1  ct1   vbp   vdd   vdd   sg13_hv_pmos  w=14u  l=2u    ng=2  ; P unit, 5 uA
XMcs1  cx    cmp   ct1   ct1   sg13_hv_pmos  w=20u  l=1u    ; near weak inversion, g_m near 39 uS at 2.5 uA
XMcr1  cmo   cmr   ct1   ct1   sg13_hv_pmos  w=20u  l=1u
XMct2  ct2   vbp   vdd   vdd   sg13_hv_pmos  w=14u  l=2u    ng=2  ; P unit, 5 uA
XMcs2  cx    cmn   ct2   ct2   sg13_hv_pmos  w=20u  l=1u
XMcr2  cmo   cmr   ct2   ct2   sg13_hv_pmos  w=20u  l=1u

* ---- diodes ------------------------------------------------------------------
XMcoc  cmo   vcn   nco   vss   sg13_hv_nmos  w=24u  l=1u    ng=3  ; three unit cascodes, lift nco toward nz
XMco   nco   cmo   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; N unit, 5 uA at balance
XMcxc  cx    vcn   ncx   vss   sg13_hv_nmos  w=24u  l=1u    ng=3  ; matching stack for the sense drains
XMcx   ncx   cx    vss   vss   sg13_hv_nmos  w=8u   l=2u

* ==============================================================================
* Transconductor
* ==============================================================================

* The tail, the pair and the NMOS mirrors are those of ccta. Each output wire
* takes one side of the pair against a PMOS source at half of the tail, so g
* of one wire is half of g_m of ccta and the differential integrator
* (2 g/(s C)) keeps the unity-gain frequency of ccta with about 3.3 pF on
* each Z.
* Halving g this way instead of doubling C keeps the two MIMs at the size of
* ccta's, and each signal path passes one mirror node instead of the two of
* the PMOS path of ccta. A half tail with a half-width pair and ccta's
* mirrors at half current lagged by 44 mrad at 2 MHz at code 6, against
* 13 mrad for ccta.

* ---- tail and pair -----------------------------------------------------------
XMtd   itail itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u    ; as ccta
XMt    gt    itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u    ; as ccta, 14.8 uA at code 6
XMg1   d1    zrp   gt    gt    sg13_hv_pmos  w=4.4u l=1u    ; as ccta, V_ov,eff near 0.37 V
XMg2   d2    zrn   gt    gt    sg13_hv_pmos  w=4.4u l=1u

* Each d node carries its diode, three output sinks and one feed of the PMOS
* diode at pc, so pc carries the sum of both sides and no differential signal.

* ---- NMOS mirrors ------------------------------------------------------------
XMn1   n1    d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u  ; 7u/1.4u as ccta, for the LP DC gain
XMn1c  d1    vcn   n1    vss   sg13_hv_nmos  w=8u   l=1u    ; unit cascode
XMk11  k11   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk11c op1p  vcn   k11   vss   sg13_hv_nmos  w=8u   l=1u
XMk12  k12   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk12c op2p  vcn   k12   vss   sg13_hv_nmos  w=8u   l=1u
XMk13  k13   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk13c op3p  vcn   k13   vss   sg13_hv_nmos  w=8u   l=1u
XMk14  k14   d1    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk14c pc    vcn   k14   vss   sg13_hv_nmos  w=8u   l=1u
XMn2   n2    d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMn2c  d2    vcn   n2    vss   sg13_hv_nmos  w=8u   l=1u
XMk21  k21   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk21c op1n  vcn   k21   vss   sg13_hv_nmos  w=8u   l=1u
XMk22  k22   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk22c op2n  vcn   k22   vss   sg13_hv_nmos  w=8u   l=1u
XMk23  k23   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk23c op3n  vcn   k23   vss   sg13_hv_nmos  w=8u   l=1u
XMk24  k24   d2    vss   vss   sg13_hv_nmos  w=7u   l=1.4u
XMk24c pc    vcn   k24   vss   sg13_hv_nmos  w=8u   l=1u

* ---- PMOS diode and sources --------------------------------------------------
XMp1   p1    pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u    ; 8u/1u as ccta, two units for the sum
XMp1c  pc    vcp   p1    vdd   sg13_hv_pmos  w=14u  l=1u    ng=2  ; unit cascode pair
XMp2   p2    pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMp2c  pc    vcp   p2    vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs11  s11   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs11c op1p  vcp   s11   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs12  s12   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs12c op2p  vcp   s12   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs13  s13   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs13c op3p  vcp   s13   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs21  s21   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs21c op1n  vcp   s21   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs22  s22   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs22c op2n  vcp   s22   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2
XMs23  s23   pc    vdd   vdd   sg13_hv_pmos  w=8u   l=1u
XMs23c op3n  vcp   s23   vdd   sg13_hv_pmos  w=14u  l=1u    ng=2

.ends
