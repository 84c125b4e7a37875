# Operating point of the whole biquad

Newton, gmin stepping and source stepping all failed on the whole circuit from zero, and ngspice fell back to its transient operating point, which then stalled with a time step of 2.5e-20 s. The integrating loops have a DC loop gain near 1e10, and the kit's r3_cmc resistors gave NaN node voltages on the way (the same circuit with ideal resistors in the bias converged).

The testbenches now seed the DC solution. A ramped transient operating point is run at the reset code and at its complement, and its node voltages become a .nodeset for the real DC solution at each code, with the latch nodes of each code bit taken from the run where that bit has the wanted value. The DC solution must then converge without any fallback, and the running-state check judges it (fixture/state.py).
