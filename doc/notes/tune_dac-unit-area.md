# tune_dac unit sink area

The unit sinks of tune_dac are 1.5 um by 12 um (18 um2). The first cut used 1 um by 8 um (8 um2), where the dacmatch row came within 0.3% of its 2% limit. W/L stays at 1/8, so the unit current and the unit V_ov do not change, and the reference diode XMD and the unit copies XMB1 and XMB5 are scaled with the unit (w_unit and l_unit), which keeps them at unit density. The diode keeps five fingers, now 1.52 um wide each.

## 1 Tail match

The figures below are from dacmatch.sp over 30 fixed-seed samples at tt (`signoff sim signoff/tune_dac.toml dacmatch --corner tt --schematic`). The 1 um by 8 um row is the schematic of beb866c. The other sizes are the schematic of 6e68040 with w_unit and l_unit set as listed. The figure is the largest spread (max - min) / mean of itail1 to itail3 at codes 0, 6 and 15, and code 0 (nine units a tail) gives the widest spread of the three codes.

| Unit | Area | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|---|
| 1 um by 8 um | 8 um2 | 0.77% | 0.32% | 1.73% |
| 1.5 um by 12 um | 18 um2 | 0.52% | 0.21% | 1.16% |
| 2 um by 16 um | 32 um2 | 0.39% | 0.16% | 0.87% |
| 1.5 um by 12 um, extracted layout of df51d19 | 18 um2 | 0.56% | 0.24% | 1.29% |

The extracted row is the dacmatch row of `signoff run signoff/tune_dac.toml`. The spread falls with the square root of the unit area, as expected for threshold mismatch. The extracted figure differs from the schematic one by the sampling error of 30 samples, because the extracted netlist lists its devices in another order and so gives each unit another draw. Without mismatch the three tails are equal to within 1e-9 % at every corner, because the extracted netlist adds only capacitance.

## 2 Code steps and the iref node

The gate capacitance on iref grows with the unit area, while the diode's g_m stays the same, so the recovery from the kick of a code step slows down. The figures below are from tune_dac_switch.sp (code sequence 6, 9, 6, 15, 0, 15 with 2 us a code) on the schematic without wire loads. The tt runs use the deck as committed, and the slow and fast runs a copy with the corner's model sections, supplies and temperature written in. The error is the worst tail error against I_u (N0 + code) at the end of each 2 us step.

| Unit | Corner | settle_ns | glitch_ua | Worst error at 2 us |
|---|---|---|---|---|
| 1 um by 8 um | tt | 446 | 29.6 | 0.13% |
| 1 um by 8 um | slow | 413 | 27.6 | 0.17% |
| 1 um by 8 um | fast | 499 | 30.2 | 0.09% |
| 1.5 um by 12 um | tt | 891 | 56.6 | 0.15% |
| 1.5 um by 12 um | slow | 820 | 53.9 | 0.18% |
| 1.5 um by 12 um | fast | 1001 | 53.7 | 0.14% |
| 2 um by 16 um | tt | 1381 | 85.1 | 0.49% |

At the 15 to 0 step iref falls by 62 mV (56 mV with the first-cut unit) and at the 0 to 15 step it rises by 76 mV (66 mV), both at tt. The glitch is a spike of a few nanoseconds while the sink nodes of the groups that turn on are charged, and it grows with the channel charge of the units. The 2 um by 16 um unit leaves the tails 0.49% off at the end of a 2 us step, so the 1.5 um by 12 um unit was chosen. Every tail is then within 0.2% of its target 2 us after each step at tt, slow and fast, and the thd testbench loads its code 0.2 us into a 20 us run.

## 3 Headroom

The tail headroom at the slow corner (ss, 2.97 V, -40 C, wcs) is from a copy of tune_dac_codes.sp with the slow models and supplies, with its compliance sweep taken down to 0.6 V. On the CCTA tail loads the lowest pin voltage is 1.68 V at code 15. With the pin forced, the tail current at codes 6 and 15 moves by 0.49% from 0.6 V to 2.8 V (0.80% with the first-cut unit), so the stack keeps more than 1 V of margin. The systematic error of every tail against I_u (N0 + code) is 0.17% at slow for both units.

## 4 Tuning with the drawn cell

The tails set g_m1 = g_m2 = g_m3, so the f0 of every code must stay where the schematic put it. trim was run at tt and at slow (`signoff sim signoff/pilot_bpf.toml trim`) with the schematic tune_dac of beb866c and with the extracted tune_dac of df51d19, ccta extracted in both. The results are given in the following table.

| Corner | tune_dac | code | f0_err_pct | q | f0_untrimmed_mhz | f0 of the 16 codes against beb866c |
|---|---|---|---|---|---|---|
| tt | schematic, beb866c | 6 | -0.257 | 1.0012 | 1.9949 | |
| tt | extracted, df51d19 | 6 | -0.258 | 1.0012 | 1.9948 | -0.005% to 0% |
| slow | schematic, beb866c | 12 | 0.659 | 0.9620 | 1.6422 | |
| slow | extracted, df51d19 | 12 | 0.669 | 0.9620 | 1.6424 | +0.005% to +0.012% |

The fast and cold corners were not run with the drawn cell.
