# DC solution with every leaf extracted

With ccta, ccta_in, bias and tune_dac all on their extracted netlists, trim at
tt stopped at code 0 with "Dynamic gmin stepping failed", and stab at fast
stopped in the loop deck of the U3 X loop at code 6 the same way (revision
4002ffa). Each cell alone in the biquad had passed trim at tt.

Cause. ngspice first runs plain Newton from the nodeset. With the extracted
ccta_in and either extracted bias or extracted tune_dac, that Newton run does
not converge at code 0, and gmin stepping and source stepping then start from
its last iterate instead of the nodeset, and fail as well. The deck ac_c0 of
that run, run by hand with only an op, showed this:

| Deck of ac_c0 at tt | Result |
|---|---|
| as run | Newton, gmin and source stepping fail |
| ccta_in from its schematic, the rest extracted | converges |
| bias or tune_dac from its schematic, the rest extracted | fails |
| the floating-net resistors of the extraction at 1 GOhm | fails |
| reltol 1e-5 or 1e-3, abstol 1e-15, vntol 1e-8, pivtol 1e-18, itl1 300 | fails |
| nodeset settled at code 0 itself | fails |
| noopiter | converges by dynamic gmin stepping, Z2 within 25 uV of the transient state |

Fix. The fixture of every biquad deck sets noopiter, so gmin stepping starts
from the nodeset. Its last step is a Newton solve without gmin, so the result
is a DC solution as before, and the running-state check still judges it.
