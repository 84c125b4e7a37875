# ccta X-to-Z copies kept within the X loop margin

The X-to-Z copies XMxp and XMzp are 17 um by 1.2 um, 5.8 times the area of the first drawing at the same W/L. With the 70 um XRc and the 3 um XMet of the 28 um2 attempt (note "ccta X-to-Z copies at 28 um2"), every X loop of U1 and U2 keeps at least 60 deg at the four corners, which the 28 um2 copies did not. Each copy is drawn as four 4.25 um pieces in the order X Z Z X Z X X Z, with a dummy at each end of the group.

## Mismatch

The copy gain k_z is a ratio of transconductances at one gate voltage. The kit gives the HV PMOS a threshold sigma of 4.5 mV um over the square root of the gate area, a mobility sigma of 0.4% um over the same root, and 3 nm of length sigma for every drawn piece. For a pair of 20.4 um2 devices the threshold difference is 1.41 mV. A block run of the first 7 um by 0.5 um copies on the schematic gave a sigma of 2.09% over 40 samples for 3.40 mV of threshold difference, which puts k_z at about 0.55% for each mV once the length and mobility terms are taken out. That is two thirds of g_m/I_D (8.3 /V at V_ov of 0.18 V), because a threshold difference moves the small-signal ratio less than the DC current. The terms are listed below.

| Term | Sigma of k_z |
|---|---|
| Threshold, 1.41 mV | 0.78% |
| Length, four 1.2 um pieces each | 0.18% |
| Mobility | 0.13% |
| Estimate | 0.81% |

The estimate is conservative against the simulations. A block run of the extracted ccta, 100 mismatch samples at tt with X driven by a current and Z held at vref, gave a sigma of 0.69% at 2 MHz (2.03% for the 7 um by 0.5 um copies on the same seeds). `signoff sim benches/qterms.toml qterms --corner tt --samples 30 -j 2` on revision e5d684e gave the figures below, and the same run with the ccta of revision 946cbae is given beside them.

| Figure | 7 um by 0.5 um | 17 um by 1.2 um |
|---|---|---|
| kz1_ratio, sigma/mean | 1.85% | 0.76% |
| kz2_ratio, sigma/mean | 1.96% | 0.65% |
| q (q_dc row), sigma/mean | 2.15% | 2.04% |

Q gains little, because the terms outside ccta's copies now lead (k3 1.8%, gb2_over_gb1 1.9% and b1_over_a1 1.5% in the same run). The mirrors that set a1 (XMk21 with XMn2, XMs31 with XMp1 and XMk13) were not enlarged. Their gate capacitance lags on1 and the outputs, and the tone gain at cold has 0.26 dB left.

## Loops and lags

The runs below are `signoff sim signoff/pilot_bpf.toml stab --corner C` with U1 and U2 extracted, on revision 946cbae before the change and on e5d684e after it. Every booster loop of U1 and U2 stays between 86.0 deg and 88.8 deg. The merge of main moved none of the figures below by more than 0.3 deg or 0.3 mrad against revision b2c7b6d.

| Corner | pm_u1_x before | pm_u1_x after | pm_u2_x before | pm_u2_x after | lag_u1 before | lag_u1 after | lag_u2 before | lag_u2 after |
|---|---|---|---|---|---|---|---|---|
| tt | 58.5 deg | 66.6 deg | 60.7 deg | 70.1 deg | 25.6 mrad | 22.5 mrad | 15.6 mrad | 11.1 mrad |
| slow | 60.7 deg | 71.5 deg | 63.1 deg | 75.2 deg | 23.6 mrad | 20.8 mrad | 13.9 mrad | 9.9 mrad |
| fast | 54.9 deg | 60.1 deg | 56.7 deg | 62.8 deg | 29.1 mrad | 26.4 mrad | 18.8 mrad | 14.6 mrad |
| cold | 55.0 deg | 61.6 deg | 56.3 deg | 63.4 deg | 33.0 mrad | 28.2 mrad | 21.8 mrad | 15.7 mrad |

The larger gate area lowers the lag of both integrators by 2.7 mrad to 6.1 mrad, so Q falls. Trim at tt chose code 5 with Q 0.959 (0.984 before), f0 at code 6 of 2.053 MHz (2.050 MHz before), a floor of -85.89 dB and 391.0 uA of supply (trim at tt on e5d684e and 946cbae). On revision b2c7b6d, before the merge, trim gave Q 0.921 at slow, 0.956 at fast and 1.036 at cold. The 946cbae ccta on e5d684e gave a U3 pair-loop margin at fast and code 15 of 52.5 deg, and the new ccta 51.2 deg.

thd met its rows at cold (-47.8 dBc, tone gain +0.74 dB) and at slow (-52.1 dBc, +0.30 dB), on e5d684e. signoff/ccta.toml passed, with gm_rz at least 4.39e5 and an area of 14262 um2, because XRc stands in a row of its own.
