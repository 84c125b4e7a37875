# LP gain spread with the extracted ccta

With U1 and U2 extracted, the LP DC gain over 30 mismatch samples at tt ran from -0.53 dB to +0.48 dB at 3 sigma (sigma 0.168 dB), which missed the specification's +/-0.5 dB (lp in the clean-clone CI run of revision 47f003f). The schematic had given -0.39 dB to +0.37 dB.

## Cause

The LP DC gain is the ratio of the op2 and op1 copies of U2. Both copies take their NMOS half from d1 (XMk12 and XMk11) and their PMOS half from pt2 (XMs12 and XMs11), so the gain error is half the sum of the two copy mismatches, and it rests on those four devices and on nothing else in the loop. Larger devices at the same W/L and V_ov cut the spread by the square root of the area, but add gate capacitance on d1, d2, pt1 and pt2. That capacitance lags every output copy, and the lag raises Q and the BP gain at f0, most at the cold corner, where tuning leaves the fewest tail units and the mirror poles lowest.

## Attempts

Every figure of the lp row below is one run of `signoff sim signoff/pilot_bpf.toml lp --corner tt --samples 30` with U1 and U2 extracted, and every tone gain one run of `signoff sim signoff/pilot_bpf.toml thd --corner cold`, on a clone of revision bc2e32e with the change applied. The fixed seeds draw again whenever the netlist changes, so the sigma of 30 samples moves by about 13% from run to run on its own.

| Attempt | Change | LP gain, 3 sigma | Sigma | Tone gain at cold |
|---|---|---|---|---|
| 0 | 5u/1u NMOS, 8u/1u PMOS (CI run of 47f003f) | -0.53 to +0.48 dB | 0.168 dB | +0.66 dB |
| 1 | both families x1.4 in W and L (CI run of c159a42) | -0.25 to +0.24 dB | 0.082 dB | +1.05 dB, misses |
| 2a | both families x1.25 in W and L | -0.31 to +0.30 dB | 0.101 dB | +0.91 dB |
| 2b | NMOS family x1.4 (7u/1.4u), PMOS as before | -0.28 to +0.30 dB | 0.097 dB | +0.86 dB |
| 2c | PMOS family x1.4 (11.2u/1.4u), NMOS as before | -0.38 to +0.33 dB | 0.117 dB | +0.81 dB |

Attempt 1 was taken back. Attempt 2b is kept: it leaves the most margin on the LP row, 0.14 dB on the tone gain at cold, and adds no capacitance to the PMOS mirror nodes. The three variants of attempt 2 ran side by side on separate clones.
