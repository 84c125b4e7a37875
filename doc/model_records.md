# pilot_bpf records on the behavioural model

The Verilog-A model of doc/model.md runs in microseconds where the transistor
biquad runs in seconds, so the long records of the design are made on it. Each
run first extracts the model from the transistor cells at its corner, so every
record below belongs to the extraction of that corner. None of it is run by CI.

The runs were made with revisions ea7a4fe and df016a2 of model/extract.py,
which differ only in that df016a2 runs a block deck once more from a transient
operating point of its own when Newton loses it. Runs marked "retry" below used
that second attempt for at least one block deck.

## 1 BP distortion against the input

`make model-thd` runs `signoff sim benches/records.toml model_thd --corner
CORNER` at the four locked corners and keeps each log and run folder under
build/records. The testbench tunes the model biquad to the code nearest
2.0 MHz by bisection, then applies a 2.0 MHz tone of 0.5 uA to 4 uA peak on a
photocurrent of 0 uA to 3 uA DC and takes the THD of BP (H2 to H9) over 10
periods ending at 20 us. A tone above the DC would reverse the photocurrent,
so those points are not run, and neither is any point at 0 uA DC or at 4 uA
peak. The results are given in the following table, in dBc.

| DC | Peak | tt (code 6) | slow (code 12) | fast (code 1) | cold (code 2) |
|---|---|---|---|---|---|
| 1 uA | 0.5 uA | -62.4 | -66.8 | -55.9 | -58.6 |
| 1 uA | 1 uA | -56.4 | -60.7 | -49.9 | -52.5 |
| 2 uA | 0.5 uA | -66.1 | -74.2 | -57.8 | -64.9 |
| 2 uA | 1 uA | -60.1 | -67.9 | -51.7 | -58.7 |
| 2 uA | 2 uA | -53.8 | -60.6 | -45.7 | -51.9 |
| 3 uA | 0.5 uA | -72.6 | -81.8 | -60.1 | -71.0 |
| 3 uA | 1 uA | -66.4 | -74.1 | -54.1 | -64.2 |
| 3 uA | 2 uA | -59.6 | -64.4 | -48.0 | -55.9 |
| 3 uA | 3 uA | -55.0 | -57.9 | -44.3 | -49.9 |
| Worst | | -53.8 | -57.9 | -44.3 | -49.9 |

The f0 error of the chosen code was +0.72 % (tt), -1.07 % (slow), +1.85 %
(fast) and +1.32 % (cold). Every point meets the -40 dBc of the BP THD row,
and the worst, -44.3 dBc, is at the fast corner with a 3 uA tone on 3 uA of
DC, where the fewest tail units remain after tuning. The THD rises with the
tone by about 6 dB per doubling and falls as the DC rises, because the
4.25 uA pre-cancel of ccta_in leaves the U2 pair off balance by 4.25 uA less
the input DC. The model holds only the pair's law as a nonlinearity. At
2 uA of DC and 2 uA peak the transistor thd testbench gave -46.2 dBc at fast
(doc/corners.md), against -45.7 dBc here.

## 2 Code sweep at the crossings

`make model-crossings` runs `signoff sim benches/crossings.toml model --corner
CORNER` at the nine crossing corners of benches/crossings.toml. The model
sweeps all 16 codes at each. The results are given in the following table,
with the floor at 100 Hz against the BP peak.

| Corner | Worst floor (code 0) | Floor at code 15 | floor_err_db | f0 at code 6, model / transistors | g_m R_Z of U2, least of codes 0, 6, 15 | CPU |
|---|---|---|---|---|---|---|
| ss_cold_bcs | no figure, the run failed | | | | | |
| ff_hot_low | -85.5 dB | -90.7 dB | 0.09 dB | 2.593 / 2.669 MHz | 2.6e5 | 93 s |
| ff_hot_wcs | -82.0 dB | -87.0 dB | 0.14 dB | 1.673 / 1.694 MHz | 3.8e5 | 116 s |
| sf_cold (retry) | -83.7 dB | -88.7 dB | 0.08 dB | 1.939 / 1.968 MHz | 3.4e5 | 225 s |
| sf_hot | -83.7 dB | -88.7 dB | 0.07 dB | 2.026 / 2.062 MHz | 3.8e5 | 113 s |
| fs_cold | -83.6 dB | -88.6 dB | 0.06 dB | 2.008 / 2.047 MHz | 3.3e5 | 193 s |
| fs_hot | -83.5 dB | -88.6 dB | 0.09 dB | 2.040 / 2.078 MHz | 3.6e5 | 83 s |
| tt_wcs | -82.1 dB | -87.0 dB | 0.17 dB | 1.652 / 1.673 MHz | 3.9e5 | 124 s |
| tt_bcs (retry) | -85.5 dB | -90.6 dB | 0.10 dB | 2.528 / 2.592 MHz | 3.8e5 | 220 s |

At every crossing that ran, the floor is worst at code 0, where f0 is lowest,
and is at most -82.0 dB, so both model rows would hold there.

The run at ss_cold_bcs failed twice. Its block testbench of U3 at code 0
reported that Newton, gmin stepping and source stepping all failed. In the
second run the transient operating point of that deck finished, and the deck
then failed again with a singular matrix at an internal node of the rppd
resistor XRc. Both decks converged when run again by hand outside signoff, from copies of
the same files, with the same ngspice and the same ngspice start-up files, in
4 s to 22 s. The cause is not found, and the crossing has no figure.

A third run at ss_cold_bcs, `signoff sim benches/crossings.toml model --corner
ss_cold_bcs` on revision 174678d, after the seeds of the DC state were changed
to go straight to the transient operating point, passed the block testbench of
U3 at code 0 and stopped at code 6. Its fallback seed, the transient operating
point of that deck, finished, and the deck failed again at its first DC sweep.
Run by hand from copies of its files, the deck failed the same way every time,
and these changes did not make it converge: the first DC sweep moved behind
the second (then the second failed, and the first passed from where it had
stopped), the Z sweep run backwards, an operating point at reltol=1e-4 before
the sweeps, itl1=1000 with itl2=500, gmin=1e-15, a transient operating point
of 2 us with a 1 ns step, and a seed taken from an operating point of the same
deck at reltol=1e-4. Whichever DC analysis comes first fails, under the
deck's reltol=1e-6, abstol=1e-15 and vntol=1e-9, and the later ones pass.
The cause is not found, and the crossing still has no figure.
