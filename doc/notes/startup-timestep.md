# Start-up transient stall

The start-up transients from all nodes at zero stopped at 2.95 us with a time step of 2.5e-20 s, at the moment the pair of U3 took its tail current after one of its drain nodes had floated to -0.42 V (startup at tt). Trapezoidal integration, a looser reltol and a larger gmin all stopped at the same point.

A charge tolerance of 1e-15 (ten times tighter than the default) carries the transient through, and the start-up testbench uses it for its three cases. The circuit was not changed for this.

The 1 ms vdd ramp at tt with wcs passives stalled again, near 450 us with a time step of 2.5e-19 s at the code pins and at iin, under all four tolerance settings (startup at that crossing, benches/crossings.toml). Trapezoidal integration, rshunt and a lower gmin stalled at the same point, and a largest time step of 50 ns instead of 200 ns ran through (hand runs of the stalled deck). The testbench now tries that step as a fifth setting.

With the NMOS mirror family at 7u/1.4u, the zero-state case at cold stopped again at 0.1 ns, at xdut.xbias.pa, under all five settings (clean-clone CI run of revision 8c16075). A print step of 0.1 ns sets a smaller first time step. With it and chgtol=1e-15 the case ran through and settled in 1.19 us, while with no extra option it stopped at 0.97 us at code0 (`signoff sim signoff/pilot_bpf.toml startup --corner cold` on a clone of revision bc2e32e carrying the circuit of 8c16075, with each setting). Both are now the sixth and seventh settings. The same run with the start-up branch removed (planted fault 2) gave t_us = 50 us, the run length.
