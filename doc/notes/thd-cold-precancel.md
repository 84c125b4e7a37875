# BP HD2 at the cold corner

At the cold corner (ff, 3.63 V, -40 C, bcs passives) the search picks code 2, the fewest tail units of the four corners. With the input DC held on the U2 pair as I_dc/g_m, the BP THD was -39.3 dBc at 2 uA of DC (H2 -39.4 dBc), and the 3 uA run broke down to +11.9 dBc with a tone gain of -9.9 dB (thd at cold, schematic before this change). Scaling every tail of U1 and U2 to buy the missing overdrive would have cost about 40 uA, close to the power row.

The fix removes most of the DC from the U2 pair instead. One more NMOS unit on the X side of ccta_in (XMxn10) makes that side sink more than the Z side, so the CCII takes a fixed part of the photocurrent's DC before the loops. The LP loop then holds only I_dc - I_c on the U2 pair. The extra current is 8 uW of supply power.

Each attempt below is a run of thd at cold on the schematic, with the pre-cancel current I_c set by the width of XMxn10 (5 uA for 8 um).

| Attempt | I_c | THD at 2 uA DC | THD at 3 uA DC |
|---|---|---|---|
| 0 | none | -39.3 dBc | +11.9 dBc (broken) |
| 1 | 2.5 uA | -46.6 dBc | -42.8 dBc |
| 2 | 3.0 uA | -48.6 dBc | -44.4 dBc |
| 3 | 3.5 uA | -50.0 dBc | -46.2 dBc |
| 4 | 4.25 uA | -49.6 dBc | -49.0 dBc |
| 5 | 5.0 uA | -46.9 dBc | -50.3 dBc |

The least HD2 is not at I_c equal to the input DC, because the H2 of the other stages partly cancels that of the U2 pair. 4.25 uA (XMxn10 of 6.8 um) balances the two DC levels at cold and is kept. With it thd gave -55.5 dBc at tt and -46.6 dBc at ss, 2.97 V, -40 C with bcs passives, where the first cut gave -45.1 dBc and -39.2 dBc. At that crossing 3.5 uA gave -51.2 dBc, so the balance point moves with the corner, and either value keeps the worst case near -46 dBc. LP now carries I_dc - 4.25 uA at DC, and its small-signal gain is unchanged.
