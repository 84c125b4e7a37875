# Block testbench tolerances at the fast corner

The block testbenches first ran every step as its own op, with the current
tolerance of the zgain deck (abstol 1e-16 A). At the fast corner the op of U1
at code 0 lost Newton on its second point, and the AC ops of U2 at code 6 fell
back to gmin stepping and took 39 s.

Each step is now a three-point DC sweep, so only its first point starts from
the seed, and the current tolerance is 1e-15 A, three decades below the 1 pA
that a 10 mV step moves at 10 GOhm. On the U2 deck at fast, R_Z moved by 0.15%
between the two tolerances and the run took 4 s.
