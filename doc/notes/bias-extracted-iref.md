# Running current of the extracted bias

The extracted bias runs at a lower reference current than its schematic. In the running copy of bstart at tt, iref is 4.915 uA on the extracted cell and 4.976 uA on the schematic with R1 as one 103.7 um segment (hand runs of the deck of revision c7c5712).

R1 is drawn as two 51.85 um rppd segments with a dummy at each end, and each segment carries its own heads. Two segments measure 26.78 kOhm at tt against 26.71 kOhm for one (an ngspice run of the kit's rppd model), which lowers iref by about 0.5%. The rest comes from the extracted devices, which the kit simulates with pre_layout=0 and their drawn junctions. The schematic now holds R1 as the two drawn segments XR1A and XR1B.

In the biquad the lower current moves f0 at the reset code from 1.9949 MHz to 1.983 MHz at tt and lowers the supply current from 404.98 uA to 400.22 uA. trim still chooses code 6, with f0_err_pct -0.85% against -0.26% and q 1.0008 against 1.0012 (`signoff sim signoff/pilot_bpf.toml trim --corner tt` on revision a323694 with the bias extracted, against revision beb866c).
