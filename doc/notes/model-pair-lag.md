# Model without the pair's phase

The first model carried the X-to-Z pole and zero but no dynamics between the
pair and its outputs. Against the transistor biquad at tt its BP peak was
-0.28 dB instead of +0.52 dB, f0 was 1.98 MHz instead of 2.05 MHz and
floor_err_db was 0.83 dB, all of it from the peak. The block testbench of U2
shows why: the op1 current lags V_Z by 43 mrad at 2 MHz, while the X-to-Z copy
leads by 21 mrad from the Miller current of the X stage.

The model now has a pole and a zero between the pair law and the outputs,
fitted to op1 over V_Z from 1 MHz to 4 MHz. At tt the peak is +0.46 dB, f0
2.01 MHz and floor_err_db 0.10 dB.
