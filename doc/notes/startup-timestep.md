# Start-up transient stall

The start-up transients from all nodes at zero stopped at 2.95 us with a time step of 2.5e-20 s, at the moment the pair of U3 took its tail current after one of its drain nodes had floated to -0.42 V (startup at tt). Trapezoidal integration, a looser reltol and a larger gmin all stopped at the same point.

A charge tolerance of 1e-15 (ten times tighter than the default) carries the transient through, and the start-up testbench uses it for its three cases. The circuit was not changed for this.

The 1 ms vdd ramp at tt with wcs passives stalled again, near 450 us with a time step of 2.5e-19 s at the code pins and at iin, under all four tolerance settings (startup at that crossing, benches/crossings.toml). Trapezoidal integration, rshunt and a lower gmin stalled at the same point, and a largest time step of 50 ns instead of 200 ns ran through (hand runs of the stalled deck). The testbench now tries that step as a fifth setting.
