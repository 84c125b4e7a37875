# Matching of the ccta_in mirrors

The mirrors of the U3 transconductor set the follower gain k3 = b3 k_z3 / a3, which enters Q with half its error (architecture, section 16). a3 is the gain of on1, which drives Z3 (XMk21 copied from XMn2, and XMs31 copied from XMp1, which is fed by XMk13). b3 is the gain of op1 (XMk11 copied from XMn1, and XMs11 copied from XMp2, which is fed by XMk22). The tuning code absorbs the effect of k3 on f0 but not its effect on Q. The target is a sigma of at most 1% for each of a3, b3 and k_z3, with k3 nominal kept.

## 1 Block testbench

Figures marked "block run" come from a scratch testbench that is not part of the project. It holds the mirror section of spice/ccta_in.spice alone, with 7.39 uA into d1 and d2 (code 6 at tt) and a differential AC current on top, op1, op2 and on1 held at 0.45 vdd, and vcn and vcp at the levels of the biquad's operating point at each corner. Sigmas are taken at tt over fixed seeds 1 to N of the kit's mismatch models (mos_tt_mismatch, res_typ_mismatch). The cases at other corners repeat the side current of code 0 or 15 there, up to 17.3 uA at code 15 at the fast corner. The sigma of 60 samples is itself uncertain by about 9%.

## 2 Cause

The bottom devices ran at g_m/I of 12 (NMOS) and 7.5 (PMOS). The copy currents of the 2.5 um by 0.5 um NMOS then spread by 10% to 12% at DC and a3 and b3 by 4.8% each (block run, 60 seeds). A source resistor divides the effect of a V_T error on the small-signal gain by about (1 + g_m R) twice, once through the current and once through g_m, at no gate capacitance. Its drop comes out of the V_DS of the bottom device, which vcn and vcp hold near 0.4 V at code 6 and near 0.3 V at code 15 at the fast and cold corners.

## 3 Attempt 1

Every bottom device got an rppd source resistor, 50 squares (13 kOhm, 0.1 V at 7.4 uA) on the NMOS and 30 squares (7.8 kOhm) on the PMOS, with the sizes and cascodes unchanged. a3 and b3 fell to 0.82% and 0.76% (block run, 40 seeds), but at code 15 at the fast corner the NMOS bottom devices sat at a V_DS of 0.11 V against a V_dsat of 0.29 V, and a3 rose by about 24% there (block run). The stab figures on revision 0bb9087 with this change applied are given in the following table, with those of revision 946cbae in parentheses.

| Corner | pm_u3_z_deg | pm_u3_z_c0_deg | pm_u3_z_c15_deg | lag_u3_mrad |
|---|---|---|---|---|
| tt | 70.8 (81.4) | 75.0 (82.5) | 63.1 (80.0) | 11.2 (10.6) |
| slow | 74.2 (83.4) | 77.5 (84.1) | 70.2 (82.6) | 15.2 (14.5) |
| fast | 62.3 (78.0) | 71.2 (80.1) | 26.9 (73.6) | 8.2 (8.0) |
| cold | 69.7 (81.0) | 74.5 (82.4) | 60.2 (79.3) | 16.3 (15.8) |

The U3 pair loop at code 15 at the fast corner missed 45 deg, so the change was not kept.

## 4 Attempt 2

Every cascode of both families is now one size, 8 um by 0.5 um with two fingers (NMOS) and 14 um by 0.5 um with two fingers (PMOS). The shorter cascodes run at a lower V_GS and give the bottom devices 60 mV to 80 mV more V_DS. With all cascodes alike, the on1 and op1 paths see the same V_DS and the same poles, so k3 no longer moves with code and corner, and op1 lags on1 by 1.1 mrad at 2 MHz instead of 4.3 mrad (block run at tt). The former on1 cascodes were smaller than the others and made a3 about 1% larger than b3. The resistors of on1 (XRk21 and XRs31) are 1.5% shorter than the others, which keeps that ratio. The block figures are given below.

| Figure (block run) | Before | Attempt 2 |
|---|---|---|
| sigma of a3, 60 seeds | 4.83% | 0.91% |
| sigma of b3, 60 seeds | 4.80% | 0.93% |
| sigma of b3 / a3, 60 seeds | 5.04% | 1.07% |
| b3 / a3 nominal at tt, code 6 | 0.9907 | 0.9907 |
| b3 / a3 nominal, tt at code 6, slow at code 15, fast and cold at codes 0 and 15 | 0.945 to 0.991 | 0.990 to 0.992 |
| on1 phase at 100 MHz, tt, code 6 | -11.8 deg | -31.1 deg |
| NMOS bottom V_DS against V_dsat, fast, code 15 | 0.31 V, 0.24 V | 0.19 V, 0.26 V |

Of the remaining sigma, the NMOS bottom devices give about 0.8%, the PMOS bottom devices about 0.5%, the resistors 0.2% and the cascodes under 0.1% (block run, 40 seeds, each group alone). The stab figures on revision 62a1d02 are given in the following table.

| Corner | pm_u3_z_deg | pm_u3_z_c0_deg | pm_u3_z_c15_deg | pm_u3_x_deg | lag_u3_mrad | pm_deg |
|---|---|---|---|---|---|---|
| tt | 68.5 | 72.0 | 64.3 | 62.8 | 8.5 | 58.5 |
| slow | 71.5 | 74.4 | 68.3 | 65.8 | 12.0 | 60.8 |
| fast | 64.1 | 68.9 | 52.5 | 57.8 | 6.7 | 52.5 |
| cold | 67.5 | 71.3 | 63.1 | 58.3 | 14.0 | 55.0 |

The least margin of the biquad at the fast corner is now that of the U3 pair loop at code 15 (52.5 deg), where it was that of the U1 X loop (54.9 deg). Trim at tt on the same revision chose code 5, with f0 at code 6 of 2.047 MHz (2.050 MHz before), Q of 0.983 (0.984), a BP floor of -86.0 dB and a supply current of 392.3 uA. thd at cold chose code 2 and gave -48.2 dBc with a tone gain of +0.83 dB. The model testbench at tt passed with 0.04 dB between model and transistors. Attempt 2 is kept.

## 5 Attempt 3

The X-to-Z copy k_z3 (XMxp against XMzp, 32 um by 0.5 um with four fingers) has a sigma of 1.18% in a block run of the pair alone at 45 uA (60 seeds), above the 1% target. The kit draws a length error of 3 nm for each device, 0.6% at 0.5 um, which no width removes: 64 um by 0.5 um gave 1.24% and 32 um by 1 um gave 0.52% (same block run). Both devices were made 1 um long. stab at the fast corner then gave 39.6 deg for the X3 loop (pm_u3_x_deg, 57.8 deg before) and 48.2 deg at tt, because the longer output device loads vg and has less g_m. The change was taken back, and k_z3 stays near 1.2%.

## 6 Result

The estimates for the terms of U3 in Q are listed below. With k3 = b3 k_z3 / a3, U3's share of the sigma of Q falls from about 2.6% to about 0.8%.

| Term | Before | Now | Source |
|---|---|---|---|
| a3 | 4.8% | 0.9% | block run, 60 seeds |
| b3 | 4.8% | 0.9% | block run, 60 seeds |
| b3 / a3 | 5.0% | 1.1% | block run, 60 seeds |
| k_z3 | 1.2% | 1.2% (target 1% not met) | block run of XMxp and XMzp, 60 seeds |
