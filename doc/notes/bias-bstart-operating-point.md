# Operating point and CPU time of the bias start-up testbench

The first form of bstart carried four copies of the extracted bias, each with its tune_dac and CCTA gate loads: the 1 us ramp, the 1 ms ramp, the zero state and the en-rising case. Its DC operating point failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to its transient operating point. That operating point alone took 30 s of CPU at tt, and the whole deck took 7 min 36 s (bstart at tt, first form of the deck, not committed). Run alone, the copy held in power-down by en failed to converge, while a ramp copy and the running copy converged at once. Its tune_dac then carries no reference current, and the copy converged only through the transient fallback, which signoff reports as an operating point that may leave a node floating.

The deck now holds two copies. The first ramps vdd in 1 us and then, with its PWL source altered, in 1 ms. The second starts from the zero state with en high, and then again from the zero state with en low for 1 us before it rises, as the biquad's wake case does. Every transient runs with uic, so no operating point of the power-down state is needed. The largest time step is 50 ns in the 51 us runs and 500 ns in the 1 ms ramp. The running current comes from the one DC operating point, in which the first copy sits at vdd = 0 and the second runs. At fast this operating point still failed gmin and source stepping and came from the transient fallback, with iref at 7.232 uA (`signoff run signoff/bias.toml`, revision a323694). A .nodeset on the bias lines and iref of the second copy (vbn 0.7 V, vcn 1.1 V, vbp vdd - 0.8 V, vcp vdd - 1.2 V, iref 1 V) lets gmin stepping converge at all four corners, at 7.233 uA at fast (hand runs of the deck of that revision). The transients run with uic, so the guess reaches no start.

The deck takes about 37 s of CPU at one corner (bstart at tt and cold, 1 min 15 s for both, revision a323694).
