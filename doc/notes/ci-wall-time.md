# CI wall time over 30 minutes

The clean-clone `.ci/run` of revision d44859e took 1855 s, over the 30 minutes
that CI aims at. Its spec stage took 1088 s and its faults stage 594 s.

Cause. The seeds of the DC state took most of the simulator time. Summed over
the decks of that run's spec stage, the 72 seed decks took 4381 s of the about
7200 s of ngspice time. Each seed asked for `optran 1 1 1`, so ngspice first
ran Newton, gmin stepping and source stepping from zero, which all fail on
this circuit (see the note on the operating point of the whole biquad), and
only then the ramped transient. Every testbench also ran its decks one after
another, so thd at the cold corner took 777 s from its first deck to its
last, the longest path of the stage. In the faults stage, signoff gives each
fault about two slots, and the bp_floor entry of fault 1 ran trim at four
corners in two rounds (593 s).

Fix. The first seed setting now goes straight to the transient (`optran 0 0 0`,
same step, stop and ramp). The old settings stay behind it, in turn. Run by
hand on the cold corner's seed deck of that CI run, on an idle machine with
four runs side by side, the seed took 65 s against 124 s. Its node voltages
agreed within 3 mV, at the cascode nodes of the DAC. A step of 5 ns or 10 ns
was slower (230 s to 313 s) and found no state. Each testbench now runs its
independent decks side by side, four at most, each on one thread: the seeds
at the reset code and its complement, the 16 codes of trim, the two tones of
thd, the ten loops of stab and the three starts of startup.

Single runs of `signoff sim` at the cold corner on revision 62551b9 with these
changes gave the same figures as the CI run of d44859e. trim took 99 s
(297 s in CI), thd 350 s (777 s), stab 92 s (249 s) and startup 142 s (251 s).
The CI runs beside several testbenches, so these are not its times. The model
testbench gave a floor error of 0.1273 dB, against 0.1270 dB, because the
transistor DC state of its comparison starts from a seed a few millivolts
away. lp at tt gave -0.28 dB to +0.30 dB at 3 sigma, as before.

The clean-clone `.ci/run` of revision 23c1c01, with these changes, took 1359 s
on an otherwise idle machine and ended in SIGNOFF PASS for both configurations.
Its spec stage took 868 s and its faults stage 328 s. thd was still the
longest path of the spec stage (485 s to 596 s a corner, started after trim and
the 30 samples of lp), with its seeds, its register seeds and its two tones
each taking two to three times their time on an idle machine.
