* ==============================================================================
* bias.spice  Constant-gm bias with cascode biases, vref and power-down
* ==============================================================================

.subckt bias vdd vss vdd_d en vref vbn vcn vbp vcp iref pd

* Both diodes of the multiplier close through their cascodes, so every unit
* in the core runs at the same 0.4 V drain voltage as the cascoded loads.

* ---- beta multiplier, diode side ---------------------------------------------
XMP1   pa    vbp   vdd   vdd   sg13_hv_pmos  w=14u  l=2u  ng=2  ; g_m device, g_m1 R1 = 1.07
XMPC1  vbp   vcp   pa    vdd   sg13_hv_pmos  w=14u  l=1u  ng=2
XMNC1  vbp   vcn   na    vss   sg13_hv_nmos  w=8u   l=1u
XMN1   na    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- beta multiplier, resistor side ------------------------------------------
XR1A   vdd   r1m   vss         rppd          w=1u   l=51.85u b=0  ; with XR1B sets I_ref = 5 uA
XR1B   r1m   ps    vss         rppd          w=1u   l=51.85u b=0  ; drawn as two segments, heads included
XMP2A  pb    vbp   ps    ps    sg13_hv_pmos  w=14u  l=2u  ng=2  ; K = 4, own well on ps
XMP2B  pb    vbp   ps    ps    sg13_hv_pmos  w=14u  l=2u  ng=2
XMP2C  pb    vbp   ps    ps    sg13_hv_pmos  w=14u  l=2u  ng=2
XMP2D  pb    vbp   ps    ps    sg13_hv_pmos  w=14u  l=2u  ng=2
XMPC2  vbn   vcp   pb    vdd   sg13_hv_pmos  w=14u  l=1u  ng=2
XMNC2  vbn   vcn   nb    vss   sg13_hv_nmos  w=8u   l=1u
XMN2   nb    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* The drops on XR3 and XR4 set the unit V_DS under the cascodes. rhigh is
* used there because its negative TC cancels the mobility drift of I_ref R,
* which keeps that V_DS between 0.37 V and 0.46 V over the corners.

* ---- NMOS cascode bias -------------------------------------------------------
XMP3   vcn   vbp   vdd   vdd   sg13_hv_pmos  w=14u  l=2u  ng=2  ; no cascode, so vcn needs no vcp
XMN3   vcn   vcn   xn    vss   sg13_hv_nmos  w=8u   l=1u
XR3    xn    vss   vss         rhigh         w=1u   l=56u    b=0  ; 80 kOhm, 0.4 V at 5 uA

* ---- PMOS cascode bias -------------------------------------------------------
XR4    vdd   xp    vss         rhigh         w=1u   l=56u    b=0  ; 80 kOhm, 0.4 V at 5 uA
XMP4   vcp   vcp   xp    vdd   sg13_hv_pmos  w=14u  l=1u  ng=2
XMNC4  vcp   vcn   n4    vss   sg13_hv_nmos  w=8u   l=1u
XMN4   n4    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u

* ---- iref output -------------------------------------------------------------
XMP5   p5    vbp   vdd   vdd   sg13_hv_pmos  w=14u  l=2u  ng=2
XMPC5  iref  vcp   p5    vdd   sg13_hv_pmos  w=14u  l=1u  ng=2

* The sense stack conducts only once vbn and vcn are both up, so the kicks
* hold until the cascode biases run. The kicks are weak, so that they cannot
* hold vbp and vbn together below the cold threshold. The second kick pulls
* vcp toward vbn, because at -40 C vcp is made from vbn and would otherwise
* keep the PMOS cascodes of the core off. The third kick lifts vcn from vbp,
* because vcn is made from vbp and stays low while the kicks hold vbp near
* its threshold, which keeps the NMOS cascodes of the core off.

* ---- start-up ----------------------------------------------------------------
XMS1   s1    vss   vdd   vdd   sg13_hv_pmos  w=0.3u l=10u    ; weak pull-up, 0.5 uA
XMS2   s2    vss   s1    vdd   sg13_hv_pmos  w=0.3u l=10u
XMS3   s3    vss   s2    vdd   sg13_hv_pmos  w=0.3u l=10u
XMS4   s4    vss   s3    vdd   sg13_hv_pmos  w=0.3u l=10u
XMS5   s5    vss   s4    vdd   sg13_hv_pmos  w=0.3u l=10u
XMS6   st    pd    s5    vdd   sg13_hv_pmos  w=0.3u l=10u    ; cut at st, so the chain stays at vdd in power-down
XMS7   st    vcn   s7    vss   sg13_hv_nmos  w=8u   l=1u
XMS8   s7    vbn   vss   vss   sg13_hv_nmos  w=8u   l=2u
XMS9   vbp   st    vbn   vss   sg13_hv_nmos  w=0.3u l=4u    ; weak kick, cannot clamp vbp to vbn
XMS10  vcp   st    vbn   vss   sg13_hv_nmos  w=0.3u l=4u    ; opens the PMOS cascodes during the kick
XMS11  vbp   st    vcn   vss   sg13_hv_nmos  w=0.3u l=16u   ; opens the NMOS cascodes, weaker than the vbn kick
XMS12  st    pd    vss   vss   sg13_hv_nmos  w=0.5u l=0.45u ; holds the kicks off in power-down

* latch_n is high in power-down. Its pull-up takes nothing from the bias,
* which is off then, so en reads low while vdd_d is off. It conducts only
* while en holds latch_n low.

* ---- en level shifter --------------------------------------------------------
XMIPE  en_b    en      vdd_d  vdd_d  sg13_hv_pmos  w=1u   l=0.45u
XMINE  en_b    en      vss    vss    sg13_hv_nmos  w=0.5u l=0.45u
XMPNE  latch_n en      vss    vss    sg13_hv_nmos  w=4u   l=0.45u  ; wide, gate sees only vdd_d
XMPPE  latch_p en_b    vss    vss    sg13_hv_nmos  w=4u   l=0.45u
XMLNE  latch_n latch_p vdd    vdd    sg13_hv_pmos  w=0.3u l=2u     ; weak load, loses to the pull-down at ss
XMLPE  latch_p latch_n vdd    vdd    sg13_hv_pmos  w=0.3u l=2u
XMWE   latch_n vss     vdd    vdd    sg13_hv_pmos  w=0.3u l=100u   ; 0.3 uA pull-up, en reads low with vdd_d off
XMRP   run     latch_n vdd    vdd    sg13_hv_pmos  w=1u   l=0.45u
XMRN   run     latch_n vss    vss    sg13_hv_nmos  w=0.5u l=0.45u
XMDP   pd      run     vdd    vdd    sg13_hv_pmos  w=1u   l=0.45u
XMDN   pd      run     vss    vss    sg13_hv_nmos  w=0.5u l=0.45u

* ---- power-down clamps -------------------------------------------------------
XMHBP  vbp   run   vdd   vdd   sg13_hv_pmos  w=1u   l=0.45u
XMHCP  vcp   run   vdd   vdd   sg13_hv_pmos  w=1u   l=0.45u
XMHBN  vbn   pd    vss   vss   sg13_hv_nmos  w=0.5u l=0.45u
XMHCN  vcn   pd    vss   vss   sg13_hv_nmos  w=0.5u l=0.45u

* ---- vref divider ------------------------------------------------------------
XMV    top   pd    vdd   vdd   sg13_hv_pmos  w=20u  l=0.45u  ; 0.3 kOhm, moves vref by 0.6 mV
XRV01  top   v01   vss         rppd          w=1u   l=138u   b=0  ; 20 equal segments, tap at 9/20
XRV02  v01   v02   vss         rppd          w=1u   l=138u   b=0
XRV03  v02   v03   vss         rppd          w=1u   l=138u   b=0
XRV04  v03   v04   vss         rppd          w=1u   l=138u   b=0
XRV05  v04   v05   vss         rppd          w=1u   l=138u   b=0
XRV06  v05   v06   vss         rppd          w=1u   l=138u   b=0
XRV07  v06   v07   vss         rppd          w=1u   l=138u   b=0
XRV08  v07   v08   vss         rppd          w=1u   l=138u   b=0
XRV09  v08   v09   vss         rppd          w=1u   l=138u   b=0
XRV10  v09   v10   vss         rppd          w=1u   l=138u   b=0
XRV11  v10   vref  vss         rppd          w=1u   l=138u   b=0
XRV12  vref  v12   vss         rppd          w=1u   l=138u   b=0
XRV13  v12   v13   vss         rppd          w=1u   l=138u   b=0
XRV14  v13   v14   vss         rppd          w=1u   l=138u   b=0
XRV15  v14   v15   vss         rppd          w=1u   l=138u   b=0
XRV16  v15   v16   vss         rppd          w=1u   l=138u   b=0
XRV17  v16   v17   vss         rppd          w=1u   l=138u   b=0
XRV18  v17   v18   vss         rppd          w=1u   l=138u   b=0
XRV19  v18   v19   vss         rppd          w=1u   l=138u   b=0
XRV20  v19   vss   vss         rppd          w=1u   l=138u   b=0

* ---- decoupling --------------------------------------------------------------
XCBN   vbn   vss               cap_cmim      w=26u  l=26u    ; 1 pF
XCCN   vcn   vss               cap_cmim      w=26u  l=26u
XCBP   vdd   vbp               cap_cmim      w=26u  l=26u
XCCP   vdd   vcp               cap_cmim      w=26u  l=26u
XCRF   vref  vss               cap_cmim      w=26u  l=26u

.ends
