# OpenVAF and a ddt shared by several contributions

The first model with a pole and zero between the pair and its outputs kept the
pair's filtered current in one variable, i_pair = (V(pair) + tau_gz ddt(V(pair)))/scale,
and contributed it to op1, op2 and on1. The model biquad then gave a BP peak of
+99.7 dB at 6.5 MHz (model at tt). A test deck with Z held by a source showed
op1 and on1 correct and op2 carrying -0.057 - j1.5 A per volt at 1 MHz, about
4e4 times its 40 uS, so OpenVAF built the reactive part of op2 wrongly.

Each contribution now takes its own ddt of the pair node, and the copy into Z
is written the same way. The test deck then gave op1, op2 and on1 equal to
g_m (1 + s tau_gz)/(1 + s tau_gp) to the printed digits, and the model biquad
a peak of +0.46 dB against +0.52 dB on the transistors.
