# ccta X-to-Z copies at 28 um2

The X-to-Z copy gain k_z of each integrating CCTA is the ratio of XMzp to XMxp, two PMOS on the same gate vg. At 7 um by 0.5 um it had a sigma of about 2%, twice the 1% that the Q budget allows each term (pilot_bpf architecture and budgets, section 16). A block run of the extracted ccta, 100 mismatch samples at tt with X driven by a current and Z held at vref, gave a sigma of 2.03% at 2 MHz on revision 946cbae.

## Change

Both copies were made 20 um by 1.4 um, four times the area at the same W/L, so V_ov stays near 0.18 V and the drains keep their 0.4 V of headroom under the cascodes. Each copy is drawn as four 5 um pieces in the order X Z Z X Z X X Z, with a dummy at each end of the group. The gate capacitance on vg grew from 20 fF to 170 fF and moved the second pole of the X loop down, so the pm_u1_x of stab at tt fell from 66 deg to 45 deg on the schematic. A longer nulling resistor XRc (19 um to 70 um, 36 kOhm) puts its zero back on that pole, and a narrower error-amplifier tail XMet (4 um to 3 um, 2.5 uA to 1.9 uA) lowers the crossing. XCc was left at 150 fF, because its lead sets the X-to-Z phase and so Q.

## Result

The runs below are `signoff sim signoff/pilot_bpf.toml stab --corner C` with U1 and U2 extracted, on revision 946cbae before the change and on 94c2c5e after it.

| Corner | pm_u1_x before | pm_u1_x after | pm_u2_x before | pm_u2_x after | lag_u1 before | lag_u1 after | lag_u2 before | lag_u2 after |
|---|---|---|---|---|---|---|---|---|
| tt | 58.5 deg | 60.2 deg | 60.7 deg | 64.3 deg | 25.6 mrad | 22.5 mrad | 15.6 mrad | 10.7 mrad |
| slow | 60.7 deg | 65.8 deg | 63.1 deg | 70.2 deg | 23.6 mrad | 20.8 mrad | 13.9 mrad | 9.5 mrad |
| fast | 54.9 deg | 53.2 deg | 56.7 deg | 56.6 deg | 29.1 mrad | 26.4 mrad | 18.8 mrad | 14.2 mrad |
| cold | 55.0 deg | 55.0 deg | 56.3 deg | 57.1 deg | 33.0 mrad | 28.1 mrad | 21.8 mrad | 15.2 mrad |

The block run gave a k_z sigma of 0.63% over 40 samples. signoff/ccta.toml passed, with gm_rz at least 4.46e5. Trim at tt chose code 5 with Q 0.955 (0.984 before), a floor of -85.91 dB and 391 uA of supply, and thd met its rows at cold (-47.7 dBc, tone gain +0.76 dB) and at slow (-51.8 dBc).

The X loop of U1 lost 1.7 deg at the fast corner, where it is already the least margin of the ccta. The layout added 20 fF of wiring on vg and 9 fF on px over the first drawing. The loop decks of stab, run again by hand on the extracted cell at fast, gave no more margin with a longer XRc (53.3 deg at 85 um, 51.6 deg at 100 um) and 1.3 deg more with a 2 um tail, which slows the X loop to 18 MHz. The copies were therefore made smaller again, as the note on the X loop margin of the copies describes.
