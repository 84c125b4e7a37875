# Margin of the U3 pair loop with ccta_in drawn

With U3 on the extracted ccta_in in the biquad, the loop through the U3 pair at code 15 (pm_u3_z_c15_deg of stab) lost 14 deg at tt and missed 45 deg at fast. The X3 loop of the cell itself (xloop of signoff/ccta_in.toml) kept more than 60 deg at every corner.

## 1 Cause

The schematic carried 3 fF of wire load on each mirror node of the pair loop. The drawn cell has ten times that. The extracted wire capacitance of the nodes in the Z3 loop is listed below (signoff extract, total to every other net).

| Net | Schematic estimate | First layout, d0ebb6f | 1415711 |
|---|---|---|---|
| d1 | 3 fF | 63.0 fF | 31.9 fF |
| d2 | 3 fF | 61.6 fF | 33.8 fF |
| pt1 | 3 fF | 27.5 fF | 25.8 fF |
| pt2 | 3 fF | 37.3 fF | 28.5 fF |
| k13 | none | 26.0 fF | 17.9 fF |
| on1 | none | 12.2 fF | 11.9 fF |
| z | 5 fF | 37.7 fF | 26.9 fF |
| op1 | none | 10.6 fF | 30.4 fF |

In the first layout the pair sat in the top row and the NMOS mirrors near the bottom, so d1 and d2 ran the full height of the cell. The spines were spread evenly over the block width, and the rows are left-aligned, so a spine stood up to 30 um from its drops and every track of its net was extended to it. d1 and d2 ran on adjacent tracks, 10 fF apart, which the differential swing of the pair doubles.

## 2 Fixes

The following changes were made in layout/ccta_in.py.

1. The pair row stands directly above the NMOS mirror and cascode rows, and the Z sink cascode XMznc stands beside the mirror cascodes.
2. In every channel the nodes of the Z3 loop and vg take the lowest tracks, so their drops stay short. A rail track runs between d1 and d2, and on1 between pt1 and pt2.
3. Each spine takes the free place that adds the least track to its channels, the nodes of the Z3 loop first.
4. The NMOS mirror row stands below its cascode row, which shortens pt1, pt2 and on1 by one row.

The stab figures at each step are given in the following table. The biquad runs with U1 and U2 on the extracted ccta in every case, and "with steps" means the working tree of d0ebb6f with those changes applied.

| Run | Corner | pm_u3_z_c15_deg | pm_u3_z_deg | pm_u3_x_deg | pm_u1_x_deg | lag_u3_mrad | pm_deg |
|---|---|---|---|---|---|---|---|
| beb866c, ccta_in schematic | tt | 60.2 | 64.0 | 62.4 | 66.8 | 5.8 | 60.2 |
| d0ebb6f, first layout | tt | 46.0 | 52.5 | 59.0 | 66.4 | 21.3 | 46.0 |
| with steps 1 and 2 | tt | 48.0 | 53.0 | 59.0 | 66.0 | 14.5 | 48.0 |
| with steps 1 to 3 | tt | 51.2 | 54.9 | 60.3 | 61.0 | 16.6 | 51.2 |
| with steps 1 to 3 | fast | 41.1 | 50.3 | 54.9 | 54.2 | 14.0 | 41.1 |
| 1415711, steps 1 to 4 | tt | 51.4 | 55.0 | 60.3 | 61.6 | 15.7 | 51.4 |
| 1415711, steps 1 to 4 | fast | 41.0 | 50.3 | 54.9 | 54.8 | 13.2 | 41.0 |

The least margin at fast before the cell was drawn is 48.4 deg (README, clean-clone CI run of a21bb25), so the drawn cell still costs about 7 deg there and the loop_pm row of pilot_bpf.limits.toml is missed at fast. Step 4 shortened pt1, pt2 and on1 by about 3 fF each and left the margin where it was, so the rest of the loss is not in the PMOS half of the loop. The tail node gt (16.0 fF extracted on 1415711, against 2 fF in the schematic) and the Z3 node itself (z with 26.9 fF) have not yet been checked one at a time.

Trim at tt on 1415711 chose code 6 with f0 of 2.004 MHz (+0.21%), Q of 1.002 and a BP floor of -86.5 dB, against code 6 and Q of 1.001 before the cell was drawn.

## 3 Open

The spine of op1 moved away from its drops in step 3 and op1 rose from 10.6 fF to 30.4 fF, which took 5 deg from the U1 X loop at tt. op1, op2 and the remaining mirror nodes should take their places with the Z3 loop nets. The d1 and d2 tracks still span the 22 um of the common-centroid mirror row, and their drops cross every track of that channel. A mirror row with fewer channel nets (the error pair, XMbna and XMpd moved to another row) and the PMOS mirror row placed beside the NMOS cascode row are the next layout steps. A larger XCz would lower the crossing of the Z3 loop, but it adds lag at 2 MHz and raises Q at cold, where q_nominal is already open, so it is not taken without a trim at every corner.

## 4 Z3 capacitor

The layout steps left the loop at 41.0 deg at fast, so XCz was raised, which
lowers the crossing of the Z3 loop below the poles of the drawn mirror nodes.
The figures below are from stab at fast and trim with the layout of 1415711
and only XCz changed (U1, U2 and U3 extracted, bias and tune_dac from their
schematics).

| XCz | pm_u3_z_c15_deg, fast | pm_deg, fast | lag_u3_mrad, fast | Q tt | Q slow | Q cold |
|---|---|---|---|---|---|---|
| 8 um square, 100 fF | 41.0 | 41.0 | 13.2 | 1.002 | not run | not run |
| 10 um square, 150 fF | 48.4 | 48.4 | 21.7 | 1.007 (code 6) | 0.976 (code 11) | 1.087 (code 2) |
| 12 um square, 216 fF | 57.8 | 54.0 (U3 X loop) | 32.0 | not run | not run | not run |

XCz is 150 fF. The larger capacitor adds lag to U3 and raises Q most at cold,
where the tuned code and so the Z3-loop crossing are lowest. Q at cold stays
inside the 0.9 to 1.1 of the q row, and q_nominal, already open at cold, moves
further from its window. Centring Q again with a3 at 6% above b3 (revision
728e224, every leaf extracted) gave Q = 0.986 at tt but moved f0 at code 6 to
2.063 MHz, so trim chose code 5 there. The same shift of about 2% would put Q
at slow under 0.96 (slow and cold were not run). a3 stays 10% above b3.
