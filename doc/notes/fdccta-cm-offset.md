# fdccta Z common mode off vref

In the first cut the common-mode feedback drove one of the two unit sinks of each Z node, with the other on vbn, and its diode XMco sat under a unit cascode. The Z common mode stood 7.0 mV below vref at fast, and with the Z pair driven 0.2 V either side of vref it moved by up to 55 mV at cold (fdccta_int, revision 6ea550c).

## Cause

The sinks of each Z node sit at nz, which the NMOS booster holds at 0.35 V at slow, 0.50 V at tt and 0.72 V at fast, while the X-side units that set the Z copy, and the diode on cmo, sit at about 0.4 V under vcn cascodes. The g_ds of the sinks on that difference is a fixed current imbalance on Z, and the loop holds it with a common-mode offset equal to the imbalance over the loop transconductance, g_m of one sense device for one unit on cmg. The wide sense devices (20 um by 1 um at 2.5 uA) are close to weak inversion, so each pair is steered fully by little more than 0.1 V, and at a large differential swing both pairs lose their gain until the common mode moves far enough to bring one of them back.

## Fix

Both units of each sink now hang on cmg, which doubles the loop transconductance at the same current, and XMcoc is three unit cascodes in parallel, which lifts nco toward nz. A narrower sense device widens the linear range but loses transconductance, and the offset at fast rose with it, so the 20 um devices were kept.

## Runs

The block runs below hold the Z pair at DC with an inductor, as fdccta_int does, and give the common mode at balance and with each Z node 0.2 V from vref. Each row changes the first cut as listed.

| Change | tt | slow | fast | cold | tt, swing | slow, swing | fast, swing | cold, swing |
|---|---|---|---|---|---|---|---|---|
| none (fdccta_int, 6ea550c) | -2.7 mV | 0.5 mV | -7.0 mV | -3.3 mV | -19.1 mV | 15.6 mV | -20.1 mV | -55.5 mV |
| both sink units on cmg | -1.8 mV | 0.0 mV | -4.5 mV | -2.3 mV | -13.0 mV | 0.7 mV | -12.9 mV | -43.5 mV |
| as above, sense 8 um by 1 um | -2.4 mV | 0.0 mV | -6.0 mV | -3.0 mV | -6.4 mV | 0.7 mV | -9.7 mV | -17.3 mV |
| as above, and XMcoc of three units | -1.6 mV | 0.6 mV | -4.6 mV | -2.3 mV | -4.2 mV | 5.1 mV | -7.4 mV | -12.8 mV |
| both sink units on cmg, XMcoc of three units (kept) | -1.2 mV | 0.4 mV | -3.5 mV | -1.7 mV | -8.6 mV | 13.6 mV | -9.9 mV | -35.3 mV |

fdccta_int on the kept version gave the figures below. Its common mode still moves by 35 mV at cold with each Z node 0.2 V from vref, where the least saturation margin of the Z-side devices is 0.11 V. A 2 uA tone swings each Z node by about 25 mV in the differential biquad, half of the 50 mV of the single-ended one.

| Corner | Common mode at balance | With each Z node 0.2 V from vref | Loop crossing | Phase margin |
|---|---|---|---|---|
| tt | -1.20 mV | -8.5 mV | 3.46 MHz | 82.3 deg |
| slow | 0.46 mV | 14.1 mV | 2.82 MHz | 82.9 deg |
| fast | -3.43 mV | -9.9 mV | 4.31 MHz | 81.2 deg |
| cold | -1.66 mV | -35.0 mV | 4.30 MHz | 80.7 deg |
