* ==============================================================================
* tune_dac.spice  Binary tail DAC with 1.2 V level shifters
* ==============================================================================

.subckt tune_dac vdd vss vdd_d code0 code1 code2 code3 iref itail1 itail2 itail3

* ---- unit scaling -----------------------------------------------------------
* n0 sizes the always-on switch and cascode only, so the always-on unit
* instances of every tail must be added or removed with it.
.param n0       = 9
.param i_ref    = 5u
.param i_unit   = 0.987u
.param w_unit   = 1.5u         ; 18 um2 per unit, 3 sigma tail spread 1.2%
.param l_unit   = 12u          ; W/L of 1/8 keeps the unit V_ov of the 1 um by 8 um first cut
.param w_diode  = 'w_unit*i_ref/i_unit'
.param ng_diode = 'floor(i_ref/i_unit)'
.param w_casc   = 1u
.param l_casc   = 1u
.param w_sw     = 0.5u

* ---- reference diode --------------------------------------------------------
XMD           iref       iref       vss       vss    sg13_hv_nmos  w={w_diode}     l={l_unit}  ng={ng_diode}  ; fingers at unit width cancel the narrow-W shift
XCd_iref      iref       vss                         cap_cmim      w=20u           l=20u            ; filters kicks from the switched units

* ---- cascode bias -----------------------------------------------------------
XMB1          pbias      iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}       ; one unit, feeds the shifter pull-ups too
XMB2          pbias      pbias      vdd       vdd    sg13_hv_pmos  w=1u            l=4u
XMB3          vcasc      pbias      vdd       vdd    sg13_hv_pmos  w=1u            l=4u
XMB4          vcasc      vcasc      bstack    vss    sg13_hv_nmos  w={w_casc}      l={l_casc}       ; copy of a cascode at unit density
XMB5          bstack     bstack     vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}       ; copy of a unit, sets unit drains to V_GS
XCd_vcasc     vcasc      vss                         cap_cmim      w=20u           l=20u

* ---- tail 1, always-on units ------------------------------------------------
XMU1on_1      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}       ; separate instances, each its own mismatch draw
XMU1on_2      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_3      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_4      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_5      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_6      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_7      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_8      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1on_9      sink1_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS1on        sink1_on   vdd        casc1_on  vss    sg13_hv_nmos  w='n0*w_sw'     l=0.45u          ; held on to match the switched groups
XMC1on        itail1     vcasc      casc1_on  vss    sg13_hv_nmos  w='n0*w_casc'   l={l_casc}

* ---- tail 1, bit 0 units ----------------------------------------------------
XMU1b0_1      sink1_b0   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS1b0        sink1_b0   switch0    casc1_b0  vss    sg13_hv_nmos  w={w_sw}        l=0.45u
XMC1b0        itail1     vcasc      casc1_b0  vss    sg13_hv_nmos  w={w_casc}      l={l_casc}

* ---- tail 1, bit 1 units ----------------------------------------------------
XMU1b1_1      sink1_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b1_2      sink1_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS1b1        sink1_b1   switch1    casc1_b1  vss    sg13_hv_nmos  w='2*w_sw'      l=0.45u
XMC1b1        itail1     vcasc      casc1_b1  vss    sg13_hv_nmos  w='2*w_casc'    l={l_casc}

* ---- tail 1, bit 2 units ----------------------------------------------------
XMU1b2_1      sink1_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b2_2      sink1_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b2_3      sink1_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b2_4      sink1_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS1b2        sink1_b2   switch2    casc1_b2  vss    sg13_hv_nmos  w='4*w_sw'      l=0.45u
XMC1b2        itail1     vcasc      casc1_b2  vss    sg13_hv_nmos  w='4*w_casc'    l={l_casc}

* ---- tail 1, bit 3 units ----------------------------------------------------
XMU1b3_1      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_2      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_3      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_4      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_5      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_6      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_7      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU1b3_8      sink1_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS1b3        sink1_b3   switch3    casc1_b3  vss    sg13_hv_nmos  w='8*w_sw'      l=0.45u
XMC1b3        itail1     vcasc      casc1_b3  vss    sg13_hv_nmos  w='8*w_casc'    l={l_casc}

* ---- tail 2, always-on units ------------------------------------------------
XMU2on_1      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_2      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_3      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_4      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_5      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_6      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_7      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_8      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2on_9      sink2_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS2on        sink2_on   vdd        casc2_on  vss    sg13_hv_nmos  w='n0*w_sw'     l=0.45u
XMC2on        itail2     vcasc      casc2_on  vss    sg13_hv_nmos  w='n0*w_casc'   l={l_casc}

* ---- tail 2, bit 0 units ----------------------------------------------------
XMU2b0_1      sink2_b0   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS2b0        sink2_b0   switch0    casc2_b0  vss    sg13_hv_nmos  w={w_sw}        l=0.45u
XMC2b0        itail2     vcasc      casc2_b0  vss    sg13_hv_nmos  w={w_casc}      l={l_casc}

* ---- tail 2, bit 1 units ----------------------------------------------------
XMU2b1_1      sink2_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b1_2      sink2_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS2b1        sink2_b1   switch1    casc2_b1  vss    sg13_hv_nmos  w='2*w_sw'      l=0.45u
XMC2b1        itail2     vcasc      casc2_b1  vss    sg13_hv_nmos  w='2*w_casc'    l={l_casc}

* ---- tail 2, bit 2 units ----------------------------------------------------
XMU2b2_1      sink2_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b2_2      sink2_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b2_3      sink2_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b2_4      sink2_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS2b2        sink2_b2   switch2    casc2_b2  vss    sg13_hv_nmos  w='4*w_sw'      l=0.45u
XMC2b2        itail2     vcasc      casc2_b2  vss    sg13_hv_nmos  w='4*w_casc'    l={l_casc}

* ---- tail 2, bit 3 units ----------------------------------------------------
XMU2b3_1      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_2      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_3      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_4      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_5      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_6      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_7      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU2b3_8      sink2_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS2b3        sink2_b3   switch3    casc2_b3  vss    sg13_hv_nmos  w='8*w_sw'      l=0.45u
XMC2b3        itail2     vcasc      casc2_b3  vss    sg13_hv_nmos  w='8*w_casc'    l={l_casc}

* ---- tail 3, always-on units ------------------------------------------------
XMU3on_1      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_2      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_3      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_4      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_5      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_6      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_7      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_8      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3on_9      sink3_on   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS3on        sink3_on   vdd        casc3_on  vss    sg13_hv_nmos  w='n0*w_sw'     l=0.45u
XMC3on        itail3     vcasc      casc3_on  vss    sg13_hv_nmos  w='n0*w_casc'   l={l_casc}

* ---- tail 3, bit 0 units ----------------------------------------------------
XMU3b0_1      sink3_b0   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS3b0        sink3_b0   switch0    casc3_b0  vss    sg13_hv_nmos  w={w_sw}        l=0.45u
XMC3b0        itail3     vcasc      casc3_b0  vss    sg13_hv_nmos  w={w_casc}      l={l_casc}

* ---- tail 3, bit 1 units ----------------------------------------------------
XMU3b1_1      sink3_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b1_2      sink3_b1   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS3b1        sink3_b1   switch1    casc3_b1  vss    sg13_hv_nmos  w='2*w_sw'      l=0.45u
XMC3b1        itail3     vcasc      casc3_b1  vss    sg13_hv_nmos  w='2*w_casc'    l={l_casc}

* ---- tail 3, bit 2 units ----------------------------------------------------
XMU3b2_1      sink3_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b2_2      sink3_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b2_3      sink3_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b2_4      sink3_b2   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS3b2        sink3_b2   switch2    casc3_b2  vss    sg13_hv_nmos  w='4*w_sw'      l=0.45u
XMC3b2        itail3     vcasc      casc3_b2  vss    sg13_hv_nmos  w='4*w_casc'    l={l_casc}

* ---- tail 3, bit 3 units ----------------------------------------------------
XMU3b3_1      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_2      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_3      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_4      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_5      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_6      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_7      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMU3b3_8      sink3_b3   iref       vss       vss    sg13_hv_nmos  w={w_unit}      l={l_unit}
XMS3b3        sink3_b3   switch3    casc3_b3  vss    sg13_hv_nmos  w='8*w_sw'      l=0.45u
XMC3b3        itail3     vcasc      casc3_b3  vss    sg13_hv_nmos  w='8*w_casc'    l={l_casc}

* ---- level shifter, bit 0 ---------------------------------------------------
XMIP0         code0_b    code0      vdd_d     vdd_d  sg13_hv_pmos  w=1u            l=0.45u
XMIN0         code0_b    code0      vss       vss    sg13_hv_nmos  w=0.5u          l=0.45u
XMPN0         latch0_n   code0      vss       vss    sg13_hv_nmos  w=4u            l=0.45u          ; wide, gate sees only vdd_d
XMPP0         latch0_p   code0_b    vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMLN0         latch0_n   latch0_p   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u             ; weak load, loses to the pull-down at ss
XMLP0         latch0_p   latch0_n   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMW0          latch0_n   pbias      vdd       vdd    sg13_hv_pmos  w=0.5u          l=8u             ; 0.2 uA pull-up, bit reads 0 with vdd_d off
XMOP0         switch0    latch0_n   vdd       vdd    sg13_hv_pmos  w=0.5u          l=4u             ; long L slows the switch edges
XMON0         switch0    latch0_n   vss       vss    sg13_hv_nmos  w=0.3u          l=4u

* ---- level shifter, bit 1 ---------------------------------------------------
XMIP1         code1_b    code1      vdd_d     vdd_d  sg13_hv_pmos  w=1u            l=0.45u
XMIN1         code1_b    code1      vss       vss    sg13_hv_nmos  w=0.5u          l=0.45u
XMPN1         latch1_n   code1      vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMPP1         latch1_p   code1_b    vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMLN1         latch1_n   latch1_p   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMLP1         latch1_p   latch1_n   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMW1          latch1_n   pbias      vdd       vdd    sg13_hv_pmos  w=0.5u          l=8u
XMOP1         switch1    latch1_n   vdd       vdd    sg13_hv_pmos  w=0.5u          l=4u
XMON1         switch1    latch1_n   vss       vss    sg13_hv_nmos  w=0.3u          l=4u

* ---- level shifter, bit 2 ---------------------------------------------------
XMIP2         code2_b    code2      vdd_d     vdd_d  sg13_hv_pmos  w=1u            l=0.45u
XMIN2         code2_b    code2      vss       vss    sg13_hv_nmos  w=0.5u          l=0.45u
XMPN2         latch2_n   code2      vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMPP2         latch2_p   code2_b    vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMLN2         latch2_n   latch2_p   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMLP2         latch2_p   latch2_n   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMW2          latch2_n   pbias      vdd       vdd    sg13_hv_pmos  w=0.5u          l=8u
XMOP2         switch2    latch2_n   vdd       vdd    sg13_hv_pmos  w=0.5u          l=4u
XMON2         switch2    latch2_n   vss       vss    sg13_hv_nmos  w=0.3u          l=4u

* ---- level shifter, bit 3 ---------------------------------------------------
XMIP3         code3_b    code3      vdd_d     vdd_d  sg13_hv_pmos  w=1u            l=0.45u
XMIN3         code3_b    code3      vss       vss    sg13_hv_nmos  w=0.5u          l=0.45u
XMPN3         latch3_n   code3      vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMPP3         latch3_p   code3_b    vss       vss    sg13_hv_nmos  w=4u            l=0.45u
XMLN3         latch3_n   latch3_p   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMLP3         latch3_p   latch3_n   vdd       vdd    sg13_hv_pmos  w=0.3u          l=2u
XMW3          latch3_n   pbias      vdd       vdd    sg13_hv_pmos  w=0.5u          l=8u
XMOP3         switch3    latch3_n   vdd       vdd    sg13_hv_pmos  w=0.5u          l=4u
XMON3         switch3    latch3_n   vss       vss    sg13_hv_nmos  w=0.3u          l=4u

.ends
