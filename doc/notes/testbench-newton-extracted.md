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
| reltol 1e-5 or 1e-3, abstol 1e-15 to 1e-10, vntol 1e-8, pivtol 1e-18, gmin 1e-15, itl1 300 or 1000 | fails |
| nodeset settled at code 0 itself | fails |
| noopiter | converges by dynamic gmin stepping, Z2 within 25 uV of the transient state |
| gminsteps=0 srcsteps=0 | Newton fails, the transient operating point follows at once, 3.6 s against 46 s |

In each failing case ngspice then found the state with its transient
operating point, which the biquad decks had refused as a failure.

noopiter in every deck was tried first (revision 19af07a). It let trim at tt
through, but it made every op a gmin-stepping run, so trim printed cpu_s =
1452 against about 130 before, and trim at slow still stopped at code 0 with
dynamic gmin stepping failed.

Fix. Every deck sets gminsteps=0 and srcsteps=0, because gmin and source
stepping never found this state and took about 45 s a deck before ngspice fell
back to its transient operating point. Where Newton converges nothing changes.
A deck that records its running state (the op and drift transient of
state_commands) may take its DC state from the transient operating point, and
check_state then judges it as before. check_state also reads the four DAC
switches and requires each within 10% of vdd of the rail that its code bit
asks for, so a level-shifter latch left between its states by the transient
is caught. The loop decks of stab now record and check their state as well.
Every other error line still fails the run, and each testbench prints
op_fallbacks, the number of decks that took this path.
