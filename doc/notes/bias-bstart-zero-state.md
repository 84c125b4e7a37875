# Zero state of the bias start-up testbench

The zero-state case of bstart holds vbn and vcn at vss and vbp and vcp at vdd by .ic, with vdd already up, so that the beta multiplier has to leave its zero-current state. The first form of the deck took this case from the block deck bias_startup and ran it without uic. ngspice then did not hold the four gates in the operating point that starts the transient. The initial transient solution was the running state (iref 4.914 uA at the first time point, vbp at 2.44 V against the 3.3 V of the .ic), and the case scored 0 us (bstart at tt, first form of the deck, not committed). The same held with plain numbers in place of {vdd} in the .ic line.

The case now runs with uic, as the zero-state case of the biquad's startup testbench does. It settles in 1.62 us at tt and 1.17 us at cold (`signoff sim signoff/bias.toml bstart --corner tt,cold`, revision a323694). With the start-up branch left out (planted fault 2) it never reaches the band at any corner and scores its run length of 51 us.

Under uic every node without an .ic value starts at zero, so the supply step at the first time point is coupled onto the held gates. At tt vbp stands at 5.61 V at the first time point (revision c7c5712), so the PMOS gates start further off than in a true zero state, and the case settles in 1.61 us. Holding vdd, vdd_d and en by .ic as well lowered vbp to 4.65 V at tt, but the first time step then fell to 6.25e-19 s at 1e-11 s at slow ("timestep too small" at a divider node, `signoff run signoff/bias.toml`, revision f50fc37). The deck therefore holds only the four gates, as the biquad's startup testbench does.

The zero-state copy of benches/blocks/bias_startup.sp still runs without uic and was not changed. Its zero-state figure is therefore not a start from the zero state.
