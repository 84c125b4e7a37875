* ==============================================================================
* fdccta_in.spice  Fully differential input CCTA for two photodiodes
* ==============================================================================

.subckt fdccta_in vdd vss y xp xn xsp xsn zp zn zrp zrn op1p op1n op2p op2n op3p op3n
+ itail vref vbn vcn vbp vcp bpop bpgp bnop bngp bpon bpgn bnon bngn cmp cmn cmr cmo cmg pd

* The two CCII halves repeat ccta_in without its pre-cancel. The X side sinks
* exactly what the Z side sinks, so each Z node carries -I_dc of its own
* photodiode, and the common-mode feedback returns it below the NMOS cascodes.

* ==============================================================================
* CCII half p
* ==============================================================================

* ---- error amplifier ---------------------------------------------------------
XMe1p   eadp  xsp   easp  vss   sg13_hv_nmos  w=4u   l=1u
XMe2p   vgp   y     easp  vss   sg13_hv_nmos  w=4u   l=1u
XMel1p  eadp  eadp  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMel2p  vgp   eadp  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMetp   easp  vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u    ; 5 uA, X loop near 10 MHz into 2.5 pF

XCcp    vgp   rcp         cap_cmim            w=22u  l=22u   ; 730 fF, X loop margin at fast
XRcp    rcp   xp    vss   rppd                w=0.5u l=16u   ; 8.3 kOhm, zero for the degenerated output

* ---- X output stage ----------------------------------------------------------
XRxpp   vdd   sxp   vss   rppd                w=4u   l=16u   ; 1 kOhm, X-to-Z match for the rejection
XMxpp   pxp   vgp   sxp   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4  ; 45 uA, g_m for the photodiode load
XMxpcp  xp    vcp   pxp   vdd   sg13_hv_pmos  w=126u l=1u    ng=18 ; nine unit cascodes at 45 uA
XMxncp  xp    vcn   nxp   vss   sg13_hv_nmos  w=72u  l=1u    ng=9  ; nine unit cascodes at 45 uA
XMxn1p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn2p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn3p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn4p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn5p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn6p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn7p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn8p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn9p  nxp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- power-down sink ---------------------------------------------------------
XMpdp   xp    pd    vss   vss   sg13_hv_nmos  w=1u   l=1u    ; 20 mV at 5 uA, 6 pA off at fast

* ---- Z copy, regulated cascodes ----------------------------------------------
XRzpp   vdd   szp   vss   rppd                w=4u   l=16u
XMzpp   pzp   vgp   szp   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4
XMzpcp  zp    bpgp  pzp   vdd   sg13_hv_pmos  w=8u   l=0.5u  ; small drain keeps Z3 light
XMzncp  zp    bngp  nzp   vss   sg13_hv_nmos  w=4u   l=0.5u  ; small drain keeps Z3 light
XCzp    zp    vss         cap_cmim            w=10u  l=10u   ; 150 fF, Z3 loop margin
XMzn1p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn2p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn3p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn4p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn5p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn6p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn7p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn8p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn9p  nzp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- NMOS booster ------------------------------------------------------------
XMbnfp  vss   nzp   sfnp  sfnp  sg13_hv_pmos  w=20u  l=1u    ng=2  ; wide follower, low V_SG
XMbnsp  sfnp  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XMbnap  bnop  sfnp  vss   vss   sg13_hv_nmos  w=0.6u l=4u    ; weak, sets nz near 0.45 V
XMbnlp  bnop  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XCbnp   bnop  vss         cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ---- PMOS booster ------------------------------------------------------------
XMbpfp  vdd   pzp   sfpp  vss   sg13_hv_nmos  w=20u  l=1u    ng=2
XMbpsp  sfpp  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XMbpap  bpop  sfpp  vdd   vdd   sg13_hv_pmos  w=1.2u l=4u    ; weak, sets pz near vdd - 0.4 V
XMbplp  bpop  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XCbpp   vdd   bpop        cap_cmim            w=10u  l=10u   ; dominant pole of the booster loop

* ==============================================================================
* CCII half n
* ==============================================================================

* ---- error amplifier ---------------------------------------------------------
XMe1n   eadn  xsn   easn  vss   sg13_hv_nmos  w=4u   l=1u
XMe2n   vgn   y     easn  vss   sg13_hv_nmos  w=4u   l=1u
XMel1n  eadn  eadn  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMel2n  vgn   eadn  vdd   vdd   sg13_hv_pmos  w=4u   l=1u
XMetn   easn  vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

XCcn    vgn   rcn         cap_cmim            w=22u  l=22u
XRcn    rcn   xn    vss   rppd                w=0.5u l=16u

* ---- X output stage ----------------------------------------------------------
XRxpn   vdd   sxn   vss   rppd                w=4u   l=16u
XMxpn   pxn   vgn   sxn   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4
XMxpcn  xn    vcp   pxn   vdd   sg13_hv_pmos  w=126u l=1u    ng=18
XMxncn  xn    vcn   nxn   vss   sg13_hv_nmos  w=72u  l=1u    ng=9
XMxn1n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn2n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn3n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn4n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn5n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn6n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn7n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn8n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMxn9n  nxn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- power-down sink ---------------------------------------------------------
XMpdn   xn    pd    vss   vss   sg13_hv_nmos  w=1u   l=1u

* ---- Z copy, regulated cascodes ----------------------------------------------
XRzpn   vdd   szn   vss   rppd                w=4u   l=16u
XMzpn   pzn   vgn   szn   vdd   sg13_hv_pmos  w=32u  l=0.5u  ng=4
XMzpcn  zn    bpgn  pzn   vdd   sg13_hv_pmos  w=8u   l=0.5u
XMzncn  zn    bngn  nzn   vss   sg13_hv_nmos  w=4u   l=0.5u
XCzn    zn    vss         cap_cmim            w=10u  l=10u
XMzn1n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn2n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn3n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn4n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn5n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn6n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn7n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn8n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMzn9n  nzn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- NMOS booster ------------------------------------------------------------
XMbnfn  vss   nzn   sfnn  sfnn  sg13_hv_pmos  w=20u  l=1u    ng=2
XMbnsn  sfnn  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XMbnan  bnon  sfnn  vss   vss   sg13_hv_nmos  w=0.6u l=4u
XMbnln  bnon  vbp   vdd   vdd   sg13_hv_pmos  w=7u   l=2u
XCbnn   bnon  vss         cap_cmim            w=10u  l=10u

* ---- PMOS booster ------------------------------------------------------------
XMbpfn  vdd   pzn   sfpn  vss   sg13_hv_nmos  w=20u  l=1u    ng=2
XMbpsn  sfpn  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XMbpan  bpon  sfpn  vdd   vdd   sg13_hv_pmos  w=1.2u l=4u
XMbpln  bpon  vbn   vss   vss   sg13_hv_nmos  w=4u   l=2u
XCbpn   vdd   bpon        cap_cmim            w=10u  l=10u

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* One injector feeds both nz nodes through equal resistors. The split, and
* not the match of two transistors, then sets how equally the common-mode
* correction reaches the two Z nodes, which keeps the rejection.

* ---- sense pairs -------------------------------------------------------------
XMcs1   vdd   cmp   csp   vss   sg13_hv_nmos  w=4u   l=0.5u  ; small gate keeps Z3 light
XMcr1   cmo   cmr   csp   vss   sg13_hv_nmos  w=4u   l=0.5u
XMct1   csp   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMcs2   vdd   cmn   csn   vss   sg13_hv_nmos  w=4u   l=0.5u
XMcr2   cmo   cmr   csn   vss   sg13_hv_nmos  w=4u   l=0.5u
XMct2   csn   vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- injector and split ------------------------------------------------------
XMcd    cmo   cmo   vdd   vdd   sg13_hv_pmos  w=2u   l=0.5u
XMci    cmx   cmg   vdd   vdd   sg13_hv_pmos  w=4u   l=0.5u  ng=2  ; twice the diode, 10 uA at balance
XMco    cmx   vbn   vss   vss   sg13_hv_nmos  w=9.6u l=2u    ; 6 uA, centres the range at 2 uA a side
XRcmp   cmx   nzp   vss   rppd                w=1u   l=154u  ; 40 kOhm, split matched to 0.2%
XRcmn   cmx   nzn   vss   rppd                w=1u   l=154u

* ==============================================================================
* Transconductor
* ==============================================================================

* ---- pair --------------------------------------------------------------------
XMtd    itail itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u
XMt     gt    itail vdd   vdd   sg13_hv_pmos  w=8u   l=2u
XMg1    d1    zrp   gt    gt    sg13_hv_pmos  w=2u   l=1u    ; half the g of ccta_in, Z3 loop crossing as there
XMg2    d2    zrn   gt    gt    sg13_hv_pmos  w=2u   l=1u

* The mirrors are those of ccta_in, with source resistors for matching and
* every cascode alike. Each p output takes its NMOS copy from d1 and its PMOS
* copy from d2, each n output the other way round. The op3 copies sit 18%
* above the op1 copies, where on1 sits 10% above op1 in ccta_in, because the
* differential biquad at 10% gave Q of 0.953 at tt and 0.896 at slow.

* ---- NMOS mirrors from d1 ----------------------------------------------------
XMn1    n1    d1    n1s   vss   sg13_hv_nmos  w=2.5u l=0.5u
XMn1c   d1    vcn   n1    vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2  ; low V_GS, room for the drop
XRn1    n1s   vss   vss   rppd                w=1u   l=50u   ; 13 kOhm, 0.1 V at 7.4 uA
XMk11   k11   d1    k11s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk11c  op1p  vcn   k11   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk11   k11s  vss   vss   rppd                w=1u   l=50u
XMk12   k12   d1    k12s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk12c  op2p  vcn   k12   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk12   k12s  vss   vss   rppd                w=1u   l=50u
XMk13   k13   d1    k13s  vss   sg13_hv_nmos  w=2.95u l=0.5u ; op3 18% above op1, centres Q
XMk13c  op3p  vcn   k13   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk13   k13s  vss   vss   rppd                w=1u   l=41.73u
XMk14   k14   d1    k14s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk14c  pt1   vcn   k14   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk14   k14s  vss   vss   rppd                w=1u   l=50u

* ---- NMOS mirrors from d2 ----------------------------------------------------
XMn2    n2    d2    n2s   vss   sg13_hv_nmos  w=2.5u l=0.5u
XMn2c   d2    vcn   n2    vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRn2    n2s   vss   vss   rppd                w=1u   l=50u
XMk21   k21   d2    k21s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk21c  op1n  vcn   k21   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk21   k21s  vss   vss   rppd                w=1u   l=50u
XMk22   k22   d2    k22s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk22c  op2n  vcn   k22   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk22   k22s  vss   vss   rppd                w=1u   l=50u
XMk23   k23   d2    k23s  vss   sg13_hv_nmos  w=2.95u l=0.5u
XMk23c  op3n  vcn   k23   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk23   k23s  vss   vss   rppd                w=1u   l=41.73u
XMk24   k24   d2    k24s  vss   sg13_hv_nmos  w=2.5u l=0.5u
XMk24c  pt2   vcn   k24   vss   sg13_hv_nmos  w=8u   l=0.5u  ng=2
XRk24   k24s  vss   vss   rppd                w=1u   l=50u

* ---- PMOS mirrors from pt1 ---------------------------------------------------
XMp1    p1    pt1   p1s   vdd   sg13_hv_pmos  w=4u   l=0.5u
XMp1c   pt1   vcp   p1    vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRp1    vdd   p1s   vss   rppd                w=1u   l=30u   ; 7.8 kOhm
XMs11   s11   pt1   s11s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs11c  op1n  vcp   s11   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs11   vdd   s11s  vss   rppd                w=1u   l=30u
XMs12   s12   pt1   s12s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs12c  op2n  vcp   s12   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs12   vdd   s12s  vss   rppd                w=1u   l=30u
XMs13   s13   pt1   s13s  vdd   sg13_hv_pmos  w=4.72u l=0.5u
XMs13c  op3n  vcp   s13   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs13   vdd   s13s  vss   rppd                w=1u   l=25.04u

* ---- PMOS mirrors from pt2 ---------------------------------------------------
XMp2    p2    pt2   p2s   vdd   sg13_hv_pmos  w=4u   l=0.5u
XMp2c   pt2   vcp   p2    vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRp2    vdd   p2s   vss   rppd                w=1u   l=30u
XMs21   s21   pt2   s21s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs21c  op1p  vcp   s21   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs21   vdd   s21s  vss   rppd                w=1u   l=30u
XMs22   s22   pt2   s22s  vdd   sg13_hv_pmos  w=4u   l=0.5u
XMs22c  op2p  vcp   s22   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs22   vdd   s22s  vss   rppd                w=1u   l=30u
XMs23   s23   pt2   s23s  vdd   sg13_hv_pmos  w=4.72u l=0.5u
XMs23c  op3p  vcp   s23   vdd   sg13_hv_pmos  w=14u  l=0.5u  ng=2
XRs23   vdd   s23s  vss   rppd                w=1u   l=25.04u

.ends
