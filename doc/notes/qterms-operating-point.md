# Operating point of the Q-term testbench

The first cuts of benches/qterms.sp took each gain from two operating points
either side of the rest state, with the real bias cell. Over 30 samples at tt,
2 to 6 runs failed their DC solution ("Transient op failed, timestep too
small"), and two samples settled with every X-to-Z copy near 0.02, a dead X
loop, which gave sigmas over mean of more than 100%.

The deck now holds the bias lines with sources at their tt levels, seeds the
loop nets (x, booster outputs and tails) with .nodeset at their running levels,
takes every gain from one operating point as a ratio of small-signal currents
at 10 Hz, and fails a run whose copy gain lies outside 0.8 to 1.25. All 30
samples then ran (make qterms on revision 50818cd).
