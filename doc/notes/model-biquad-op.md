# Operating point of the model biquad

The model biquad keeps the transistor bias and tune_dac cells, so its op needs
the seed of the fixture package (fixture/state.py). Three failures were met at tt and fast.

- The first model read its tail current from the itail port. In the first
  Newton iterations the DAC output was not yet settled, the sensed tail fell
  to the 1 nA floor of the model, every pair saturated, and Newton left with Z
  nodes near -1000 V. The tail current is now a parameter, set for each code
  from the DAC line I_u (N0 + code) that the block testbenches measure, and
  the itail port is only the load of the DAC. The bench checks that the DAC
  current into that load is within a quarter unit of the parameter.
- With the nets of the models seeded from the transistor biquad, the op at code 6
  stopped 7 mV off its balance at Z2 (a 1 us transient then moved Z2 back) and
  the op at code 2 needed the transient fallback. Only the bias and tune_dac
  nodes are seeded now, and every code gets the Z drift check, which reads
  below 0.1 mV at the four corners.
- Only the reset code is settled by a transient, which costs about a minute.
  The latch and unit nodes of a bit that differs at another code are taken
  from a bit that holds the wanted value at code 6 (0110 has both), so the
  seed of every code comes from that one transient.
