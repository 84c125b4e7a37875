# DC solution with every leaf extracted

With ccta, ccta_in, bias and tune_dac all on their extracted netlists, trim at
tt stopped at code 0 with "Dynamic gmin stepping failed", and stab at fast
stopped in the loop deck of the U3 X loop at code 6 the same way (revision
4002ffa). Each cell alone in the biquad had passed trim at tt, and ccta_in
with ccta extracted had also passed trim at tt, slow and cold and stab at fast.

## 1 What was seen

ngspice first runs plain Newton from the nodeset. With the extracted ccta_in
and either the extracted bias or the extracted tune_dac, that Newton run does
not converge, and gmin stepping and source stepping fail after it. Only the
transient operating point, which the biquad decks refuse, finds the state. The
deck ac_c0 of trim at tt on 4002ffa, run by hand with only an op, gave the
results below.

| Deck of ac_c0 at tt | Result |
|---|---|
| as run | Newton, gmin and source stepping fail, the transient op finds the state |
| ccta_in from its schematic, the rest extracted | converges |
| bias or tune_dac from its schematic, the rest extracted | fails |
| dummies of ccta_in taken out of its netlist | fails |
| ad, as, pd and ps taken out of ccta_in | fails |
| the floating-net resistors of the extraction at 1 GOhm or 1 Ohm | fails |
| reltol 1e-5 or 1e-3, abstol 1e-15 to 1e-10, vntol 1e-8, pivtol 1e-18, gmin 1e-15, itl1 300 or 1000, KLU, rshunt 1e12 or 1e14 | fails |
| nodeset settled at code 0 itself | fails |
| noopiter | converges by dynamic gmin stepping |
| gminsteps=0 srcsteps=0 | Newton fails and the transient op follows at once, 3.6 s against 46 s |

Newton fails even from the state settled at the same code, so the nodeset is
not the cause. The cause was not found.

## 2 Attempts

1. noopiter in every deck (revision 19af07a). trim at tt passed, but every op
   became a gmin-stepping run (trim printed cpu_s = 1452 against about 130),
   and trim at slow still stopped at code 0.
2. The transient operating point allowed in decks that record and check their
   running state, with the DAC switches checked against the code (revision
   edf65c7, with gminsteps=0 srcsteps=0 from a5355ed). trim at tt passed with
   all 16 decks on the transient op (cpu_s = 298), but at cold the transient
   op itself stopped with "timestep too small" at iin (trim at code 1, thd at
   code 15).
3. A nodeset settled at each failing code itself (revision 728e224). Newton
   failed from it as well.

## 3 State

The biquad of signoff/pilot_bpf.toml runs U1, U2 and U3 on the extracted ccta
and ccta_in, and bias and tune_dac from their schematics, which carry no wire
loads now that their cells are drawn. bias and tune_dac are drawn, extracted
and signed off in signoff/bias.toml and signoff/tune_dac.toml, with the
schematics of the cells around them. The biquad with every leaf extracted is
listed in signoff/pending.
