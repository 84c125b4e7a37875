# Q over the corners

q_nominal asks for trim.q within 0.96 to 1.04 at tt, slow, fast and cold. With
the ccta_in mirrors degenerated (revision f7a8827), trim gave Q = 0.950 at slow
(code 11), 0.983 at tt (code 5) and 1.050 at cold (code 2), a ratio of 1.105
between the extremes where the window allows 1.083. Centring with the a1 ratio
moves every corner together, so it cannot close the row alone.

At one corner Q falls steadily with the code. The f0 sweep of trim at slow on
the same revision gave Q = 1.031 at code 0 (1.22 MHz) down to 0.930 at code 15
(2.18 MHz), about 0.1 per MHz of f0. The lp testbench at the reset code gave
0.976 (tt, 2.05 MHz), 0.991 (slow, 1.65 MHz) and 1.021 (cold, 2.46 MHz). The
first reading was a fixed time constant in the loop, such as the lead of the
Miller current that X carries and Z does not (w Cc / g_m of XMxp), whose size
follows R C of the corner. Three changes were tried against that reading. Each
figure below is from lp at the reset code with --schematic, against 0.972
(tt), 1.017 (cold) and 0.987 (slow) on the unchanged schematic.

| Attempt | Change | tt | cold | slow |
|---|---|---|---|---|
| 1 | Miller current of all three CCTAs copied into pz with a matched Cc and Rc | 0.901 (trim) | 0.990 (trim) | not run |
| 2 | Miller capacitor of ccta_in from 730 fF to 490 fF | 0.998 | 1.045 | 1.012 |
| 3 | Miller current of ccta copied into Z by a matched Cc, with and without Rc | 1.012 | 1.061 | 1.029 |

Attempt 1 lowered Q instead of raising it. A likely cause is that the booster
of pz does not hold that node at 2 MHz, which was not checked. Attempts 2 and 3 moved every corner by nearly the same
amount. Attempt 3 without its resistor was then drawn into ccta (ccta.toml
passed) and run through trim, which gave 0.960 at slow (code 12) and 1.068 at
cold (code 2), a ratio of 1.112, and a BP peak of +1.19 dB at cold. The lead
does not set the spread, and none of the three was kept.

The spread therefore stays. After the ccta copies were enlarged and Q was
centred at tt with a3 of ccta_in, the clean-clone CI run of revision a21bb25
gave Q = 1.001 at tt (code 6), 0.962 at slow (code 12), 1.005 at fast (code 1)
and 1.068 at cold (code 2), and trim at the nine crossings on the same revision
gave 0.961 to 1.034. q_nominal misses at cold only and is listed in
signoff/pending. The cause not yet tested is the part of the loop
that changes with the tail current at the tuned code (code 2 at cold against
code 12 at slow), such as the DC that the U2 pair carries off balance.
