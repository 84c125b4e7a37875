# fdccta output mirrors at half current

The first fdccta halved g with a tail copy at half of the diode current and a pair half as wide as that of ccta, and kept the cascoded NMOS and PMOS mirrors of ccta for its outputs. The integrator then lagged by three times as much as ccta at 2 MHz, which would raise Q and the BP gain at f0 of the differential biquad.

## Cause

Each side of the pair carried half of the current of ccta, so every mirror diode had about 0.7 times the g_m of ccta, while each d node carried five unit gates (its diode, three output sinks and the feed of the PMOS diode of the other side) against three or four in ccta, and each PMOS diode carried four against two or three. Every p wire and every n wire takes half of its signal through the PMOS path, so half of the signal passed two of these slower nodes in series.

## Fix

The tail, the pair and the NMOS mirrors are now those of ccta at full current. Each output wire takes one side of the pair (its NMOS sink) against a PMOS source at half of the tail, so g of one wire is half of the g_m of ccta and every signal path passes one mirror node. The PMOS sources copy a wide-swing diode at pc, which one NMOS copy of each side feeds, so pc carries the sum of both sides and no differential signal. The PMOS devices are the 8 um by 1 um units of ccta at the 7.4 uA of ccta, and each wire's sink and source copy the same pair current, so the DC current of a wire stays at a few nanoamperes.

A first version of the fix copied the PMOS sources from the tail diode instead. Its sources were 4 um by 2 um units at 7.4 uA under vcp cascodes, and at fast they left saturation, so every wire carried about -0.97 uA of DC at code 6.

## Runs

The figures below are block runs by hand at tt, each fdccta with a ccta on the same bias and tune_dac schematics, X driven by a current and the Z pair held at DC by an inductor, as in the fdccta_int testbench. The lag is the phase of the differential output current against the differential X current at 2 MHz, less 90 deg.

| Version | Lag at codes 0, 6, 15 | Supply at code 6 | DC of op1p at code 6 |
|---|---|---|---|
| ccta, same runs | 23.7, 12.9, 5.6 mrad | 97.9 uA | |
| half tail, half pair, mirrors of ccta | 66.2, 44.1, 28.9 mrad | 125.3 uA | |
| full pair, two-unit diodes, mirrors of ccta at one-to-two | 39.6, 24.0, 13.4 mrad | 140.0 uA | |
| full pair, PMOS sources from the tail diode | 12.2, 3.6, -2.2 mrad | 146.5 uA | -121 nA |
| full pair, PMOS sources from the sum at pc (kept) | 20.1, 9.6, 2.5 mrad | 161.9 uA | 7 nA |

The same runs of the kept version at slow, fast and cold gave 9.7, 11.1 and 13.8 mrad at code 6, against 12.0, 15.4 and 17.2 mrad for ccta, so it lags less than ccta by 2 to 4 mrad there. The version with sources from the tail diode gave -972 nA on op1p at fast at code 6.
