# tune_dac extracted netlist and the cost of the biquad runs

Magic extracts every finger as a device of its own, and the 40 dummies of the unit array stay in the netlist with all four terminals on vss. The first drawing put every switch and cascode in one finger a unit (0.5 um and 1 um), so the extracted tune_dac held 288 NMOS and 22 PMOS against 144 MOS in the schematic, and every biquad testbench grew with it. trim at tt printed cpu_s = 131.8 with the schematic tune_dac (beb866c) and 223.8 with the extracted one (56c03cb).

The switches sit in triode below the cascodes, so their finger width does not set the tail, and each is now one finger. The cascodes were tried at 4.5 um fingers as well (666d5f2, 172 NMOS, trim cpu_s = 169.3), but every tail then fell by 0.02% (14.7106 uA against 14.7136 uA at code 6, dacmatch without mismatch at tt), and f0 at tt moved down by 0.0002 MHz to 0.0004 MHz at every code (f0_err_pct -0.270 against -0.258). The cascodes therefore keep one 1 um finger a unit, the width of their bias copy XMB4, which gives back the tails and f0 of the schematic.

The figures of the revisions are given in the following table. cpu_s is the ngspice CPU time that trim prints, and the dacmatch time is that of one mismatch sample run by hand from its deck, both on a shared machine.

| Revision | Switch and cascode fingers | NMOS | trim cpu_s at tt | dacmatch CPU a sample |
|---|---|---|---|---|
| 56c03cb | 0.5 um and 1 um, one a unit | 288 | 223.8 | 5.6 s |
| 666d5f2 | one, and up to 4.5 um | 172 | 169.3 | 3.3 s |
| df51d19 | one, and 1 um a unit | 223 | 194.9 | 3.8 s to 4.7 s |
