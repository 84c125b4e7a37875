# pilot_bpf corner crossings and mismatch

pilot_bpf is a current-mode 2 MHz band-pass of three CCTAs in a two-loop KHN
biquad, in IHP SG13G2 with sg13_hv MOS on one 3.3 V rail. It must hold its
specification from 2.97 V to 3.63 V and from -40 C to 105 C. The four locked
corners (tt, slow, fast and cold) are run by CI. This record adds the crossings
of process, supply, temperature and passives that the specification's ranges
allow, and a mismatch run at typical. None of it is run by CI.

Sections 3 to 5 come from the transistor biquad on revision b7d2889 and later
revisions named there. Sections 3.1, 5.1 and 5.2 come from revision a21bb25, on
which the copies of Q were reworked and the power-down mode was added. U1 and
U2 are simulated from the extracted netlist of the drawn ccta
(build/gds/ccta.gds), and ccta_in, bias and tune_dac from their schematics with
estimated wire loads.

## 1 Limits

The rows checked here are listed below with the limits of the specification.

| Figure | Limit | Testbench |
|---|---|---|
| BP floor at 100 Hz against the BP peak | at most -60 dB (stretch -70 dB) | trim |
| f0 error from 2.0 MHz after tuning | -4 % to +4 % | trim |
| Q from the BP -3 dB points | 0.9 to 1.1 | trim |
| BP THD, 2 uA peak at 2.0 MHz, worse of 2 uA and 3 uA DC | at most -40 dBc | thd |
| 2 MHz tone to BP after tuning | -1 dB to +1 dB | thd |
| Least loop phase margin | at least 45 deg | stab |
| Bias settling after start-up, worst of three starts | at most 20 us | startup |

The supply power, the tone gain at the reset code, the LP DC gain under mismatch,
and the rows of the model and of the tuning logic were not run for this record.

## 2 Crossing corners

The crossings are defined in benches/crossings.toml, which includes the locked
configuration and adds the nine corners below. Passives are typical where no
column is given.

| Corner | MOS | vdd | vddd | Temperature | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 2.97 V | 1.08 V | -40 C | bcs |
| ff_hot_low | ff | 2.97 V | 1.08 V | 105 C | bcs |
| ff_hot_wcs | ff | 3.63 V | 1.32 V | 105 C | wcs |
| sf_cold | sf | 2.97 V | 1.08 V | -40 C | typ |
| sf_hot | sf | 3.63 V | 1.32 V | 105 C | typ |
| fs_cold | fs | 2.97 V | 1.08 V | -40 C | typ |
| fs_hot | fs | 3.63 V | 1.32 V | 105 C | typ |
| tt_wcs | tt | 3.3 V | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 3.3 V | 1.2 V | 27 C | bcs |

## 3 Results at the crossings

The main figures at each crossing are given in the following table. Each figure
comes from one run of `signoff sim benches/crossings.toml BENCH --corner NAME`
for BENCH trim, thd, stab and startup, as `make crossings` repeats them. The code
is the one chosen by trim, and thd chose the same code at every crossing.

| Corner | Code | f0 error | Q | BP floor | BP THD | Tone gain | Least PM | Start-up |
|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 1 | -0.35 % | 0.982 | -86.1 dB | -45.9 dBc | +0.51 dB | 54.2 deg | 3.1 us |
| ff_hot_low | 0 | -3.27 % | 0.946 | -85.5 dB | -44.6 dBc | +0.51 dB | 54.3 deg | 1.5 us |
| ff_hot_wcs | 11 | -0.07 % | 0.944 | -85.9 dB | -56.3 dBc | +0.26 dB | 60.8 deg | 1.3 us |
| sf_cold | 7 | +1.80 % | 1.001 | -86.5 dB | -47.6 dBc | +0.49 dB | 58.5 deg | 2.6 us |
| sf_hot | 5 | -1.31 % | 0.969 | -85.9 dB | -56.2 dBc | +0.41 dB | 58.6 deg | 1.3 us |
| fs_cold | 6 | +1.96 % | 0.955 | -86.1 dB | -52.0 dBc | +0.32 dB | 56.7 deg | 2.1 us |
| fs_hot | 5 | -0.61 % | 0.949 | -85.8 dB | -54.6 dBc | +0.34 dB | 57.3 deg | 1.3 us |
| tt_wcs | 11 | -1.34 % | 0.950 | -85.9 dB | -52.7 dBc | +0.24 dB | 60.7 deg | 1.6 us (rerun) |
| tt_bcs | 1 | +1.21 % | 0.976 | -86.1 dB | -46.2 dBc | +0.52 dB | 54.4 deg | 1.6 us |

The least phase margin is that of the X loop of U1 at every crossing. Note that
stab measures at the reset code (and at codes 0 and 15 for the pair loop of U3),
not at the code chosen by trim.

The supporting figures of the same runs are listed below. The BP THD of the
table above is the worse of the two THD columns here. The start-up columns give
the settling of each start of the startup testbench, where 0 us means that the
bias was already inside its band at the end of the ramp.

| Corner | f0 at reset code | THD, 2 uA DC | THD, 3 uA DC | I_run | 1 us ramp | 1 ms ramp | Zero state |
|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 2.540 MHz | -45.9 dBc | -52.6 dBc | 4.77 uA | 0.83 us | 0 us | 3.14 us |
| ff_hot_low | 2.658 MHz | -44.6 dBc | -47.5 dBc | 7.29 uA | 0.95 us | 0 us | 1.48 us |
| ff_hot_wcs | 1.689 MHz | -56.6 dBc | -56.3 dBc | 5.32 uA | 1.05 us | 0 us | 1.29 us |
| sf_cold | 1.961 MHz | -49.4 dBc | -47.6 dBc | 3.82 uA | 0.88 us | 0 us | 2.55 us |
| sf_hot | 2.055 MHz | -56.2 dBc | -58.7 dBc | 6.28 uA | 0.86 us | 0 us | 1.31 us |
| fs_cold | 2.039 MHz | -52.0 dBc | -56.7 dBc | 3.95 uA | 0.81 us | 0 us | 2.10 us |
| fs_hot | 2.071 MHz | -54.6 dBc | -59.2 dBc | 6.49 uA | 0.83 us | 0 us | 1.26 us |
| tt_wcs | 1.668 MHz | -53.3 dBc | -52.7 dBc | 4.28 uA | 0.89 us | 0 us (rerun) | 1.56 us (rerun) |
| tt_bcs | 2.582 MHz | -46.2 dBc | -51.3 dBc | 5.90 uA | 0.74 us | 0 us | 1.55 us |

At ff_hot_low the search ends on code 0, the lowest code, with -3.27 %. This is
the smallest f0 margin of the crossings, and a crossing any faster would find no
lower code. The NMOS mirror family of the ccta was enlarged after these runs
(revision 8c16075), and only trim at ff_hot_low was run again on it, on a
clone of revision bc2e32e carrying the circuit of revision 3587428: code 0, -2.89 %, Q 0.960 and a BP floor of -85.6 dB. The other
crossings were not run again.

## 3.1 Trim at the crossings on revision a21bb25

trim was run once more at the nine crossings on revision a21bb25, by
`benches/record.sh benches/crossings.toml trim CORNER build/crossings/trim_CORNER`
for each corner (logs under build/crossings). thd, stab and startup were not run
again there. The results are given below. BP peak gain is the peak of the BP
response at the chosen code.

| Corner | Code | f0 error | Q | BP floor | BP peak gain |
|---|---|---|---|---|---|
| ss_cold_bcs | 2 | +2.16 % | 1.018 | -86.7 dB | +0.61 dB |
| ff_hot_low | 1 | -2.95 % | 0.994 | -86.0 dB | +0.61 dB |
| ff_hot_wcs | 12 | +1.18 % | 0.961 | -86.3 dB | +0.28 dB |
| sf_cold | 6 | -1.26 % | 1.034 | -86.6 dB | +0.56 dB |
| sf_hot | 6 | -0.55 % | 0.999 | -86.3 dB | +0.45 dB |
| fs_cold | 6 | +0.02 % | 0.990 | -86.3 dB | +0.42 dB |
| fs_hot | 6 | -0.84 % | 0.984 | -86.2 dB | +0.39 dB |
| tt_wcs | 12 | +0.88 % | 0.967 | -86.3 dB | +0.28 dB |
| tt_bcs | 2 | +2.68 % | 1.015 | -86.7 dB | +0.59 dB |

Q lies between 0.961 and 1.034 at every crossing, inside the 0.96 to 1.04 of
q_nominal, which misses only at the locked cold corner (1.068). With f0 at code
6 centred on 2.0 MHz at tt, ff_hot_low now ends on code 1 with -2.95 %, where it
ended on code 0 with -3.27 % before, so the fast end keeps a code of room.

## 4 THD at the locked cold and fast corners

The thd testbench was also run at two locked corners, by
`signoff sim signoff/pilot_bpf.toml thd --corner cold` and by the same command
with `--corner fast`. The results are given in the following table.

| Corner | Code | f0 error | THD, 2 uA DC | THD, 3 uA DC | BP THD | Tone gain |
|---|---|---|---|---|---|---|
| cold | 2 | +2.18 % | -49.1 dBc | -48.4 dBc | -48.4 dBc | +0.66 dB |
| fast | 1 | +3.33 % | -46.2 dBc | -49.5 dBc | -46.2 dBc | +0.53 dB |

## 5 Mismatch at typical

The spread over 30 mismatch samples at tt is given below. It comes from
`signoff sim signoff/pilot_bpf.toml trim --corner tt --samples 30 -j 4` and the
same command for thd, as `make mismatch` repeats them, with the fixed seeds of
signoff (samples 1 to 30). Sigma is the sample standard deviation. The same
commands also make one run at tt without mismatch, which is given in the last
column. Least, greatest and sigma agree with the summary line that signoff
prints, and the mean is taken from the log of each sample
(build/mismatch/BENCH.run/spec/BENCH/tt_sample_N/command.log).

| Figure | Mean | Sigma | Least | Greatest | No mismatch |
|---|---|---|---|---|---|
| f0 error (f0_err_pct) | +0.06 % | 1.24 % | -1.92 % | +2.01 % | -1.95 % |
| Q (q) | 0.962 | 0.040 | 0.865 | 1.031 | 0.971 |
| BP floor (bp_floor_db) | -86.0 dB | 0.37 dB | -86.7 dB | -85.2 dB | -85.9 dB |
| BP THD (thd_dbc) | -49.5 dBc | 3.9 dB | -58.9 dBc | -42.3 dBc | -53.8 dBc |
| Tone gain (tone_gain_db) | +0.35 dB | 0.20 dB | -0.04 dB | +0.73 dB | +0.36 dB |

The chosen code spreads from 4 to 10 over the samples, and thd chose the same
code as trim in every sample. The worst THD (-42.3 dBc) is sample 11 at 3 uA of
DC.

After the NMOS mirror family was enlarged, trim alone was run again over the
same 30 samples on revision b5504fc
(`signoff sim signoff/pilot_bpf.toml trim --corner tt --samples 30 -j 3`). Its
spread is given below, and thd was not run again.

| Figure | Mean | Sigma | Least | Greatest | No mismatch |
|---|---|---|---|---|---|
| f0 error (f0_err_pct) | +0.08 % | 1.06 % | -1.78 % | +1.93 % | -1.59 % |
| Q (q) | 0.974 | 0.035 | 0.879 | 1.029 | 0.984 |
| BP floor (bp_floor_db) | -86.1 dB | 0.32 dB | -86.7 dB | -85.3 dB | -86.0 dB |

The chosen code spreads from 3 to 9. Q stays below 0.9 in one sample (sample
14, 0.879), against two before.

## 5.1 Terms of Q

Every term of the loop equation of Q is measured on its own by the block
testbench benches/qterms.sp, which holds every terminal of U1, U2 and U3 at its
DC level and reads each copy gain and output transconductance at 10 Hz from one
operating point per sample. The bias lines come from sources at their tt levels,
so the bias cell's own mismatch, common to all three stages, is left out.
`make qterms` runs it over the 30 fixed-seed samples of signoff at tt. The
table gives sigma over mean of each term on three revisions: 946cbae before the
copies were reworked, f7a8827 with the ccta_in mirrors degenerated, and 50818cd
with the ccta copies enlarged as well and Q centred (build/records/qterms.log).
The budget column is the share that section 16 of the architecture gives each
term. With 30 samples a sigma is known to about 25% either way.

| Term | Budget | 946cbae | f7a8827 | 50818cd |
|---|---|---|---|---|
| k_z1, X-to-Z copy of U1 | 1% | 1.85% | 1.85% | 0.72% |
| k_z2, X-to-Z copy of U2 | 1% | 1.96% | 1.96% | 0.75% |
| k_z3, X-to-Z copy of U3 | 1% | 1.12% | 1.40% | 1.38% |
| b1 / a1 of U1 | a1 0.6%, b1 1% | 1.15% | 1.15% | 1.77% |
| b3 / a3 of U3 | 1% each | 4.43% | 1.10% | 0.99% |
| k3 = b3 k_z3 / a3 | | 4.63% | 1.59% | 1.82% |
| b2 g_m2 / (b1 g_m1) | | 1.94% | 1.94% | 2.03% |
| tail current of U2 against U1 | | 0.50% | 0.50% | 0.50% |
| Z-node capacitance of U1 against U2 | | 0.03% | 0.03% | 0.03% |
| Q from the terms of each sample | 1.5% | 2.89% | 2.15% | 2.10% |

The devices of b1 / a1 did not change between f7a8827 and 50818cd. Its rise
from 1.15% to 1.77% is more than the sampling error of 30 samples would give
alone. The new drawing of ccta changes the extracted devices that each seed
reaches, but the runs do not show the cause.

The X-to-Z copies of ccta and the mirrors of ccta_in now meet their shares. The
mirrors of ccta that form b1, b2 and a1 (7 um by 1.4 um NMOS and 8 um by 1 um
PMOS, each copy chain through two mirrors) and the copy k_z3 of U3 do not, so
the budget of 1.5% is missed at 2.10%, and the row q_sigma_budget stands in
signoff/pending. The q_mismatch row is judged on Q of the biquad itself.

## 5.2 Mismatch on revision a21bb25

`make mismatch` was run once more on revision a21bb25, with the code searched
again in each of the 30 samples by trim (build/mismatch/trim.log), and thd over
the same 30 samples (build/mismatch/thd.log). The means and sigmas below are
taken from the log of each sample, and least and greatest agree with the
summary lines that signoff printed.

| Figure | Mean | Sigma | Least | Greatest | No mismatch |
|---|---|---|---|---|---|
| Chosen code | 6.4 | 1.07 | 4 | 8 | 6 |
| f0 error (f0_err_pct) | -0.14 % | 1.40 % | -2.04 % | +1.95 % | -0.26 % |
| Q (q) | 0.995 | 0.023 | 0.945 | 1.042 | 1.001 |
| BP floor (bp_floor_db) | -86.4 dB | 0.20 dB | -86.8 dB | -86.0 dB | -86.4 dB |
| hp output DC (hp_dc_ua) | -0.10 uA | 0.49 uA | -0.97 uA | +0.84 uA | -0.07 uA |
| bp output DC (bp_dc_ua) | +0.00 uA | 0.35 uA | -0.60 uA | +0.83 uA | -0.07 uA |
| lp output DC (lp_dc_ua) | +2.11 uA | 1.39 uA | -0.08 uA | +4.79 uA | +2.07 uA |
| BP THD (thd_dbc) | -50.4 dBc | 3.2 dB | -58.0 dBc | -43.5 dBc | -51.0 dBc |
| Tone gain (tone_gain_db) | +0.36 dB | 0.13 dB | +0.03 dB | +0.65 dB | +0.41 dB |

With the code searched again Q has a sigma of 2.3%, against 3.5% on revision
b5504fc, and its mean less three sigma is 0.927. The q_mismatch row of CI,
taken at the reset code in the lp testbench, gave 0.928 to 1.069 at 3 sigma in
the clean-clone CI run of the same revision. The lp output DC, which shows the
DC that the U2 pair carries, spreads with a sigma of 1.39 uA against 1.65 uA
before. BP THD still spreads by 3.2 dB, and its mean plus three sigma is
-40.9 dBc, just inside the row. The worst sample is -43.5 dBc at 2 uA of DC.

## 6 Compliance

On revision a21bb25 every sample of section 5.2 and every crossing of section
3.1 meets the rows that those runs measure, and Q stays inside 0.9 to 1.1 in
all 30 samples. The rest of this section belongs to the earlier revisions.

At the nine crossings every measured row of section 1 is met. The BP floor is at
most -85.5 dB, so the stretch row of -70 dB is met as well. The narrowest margins
are the f0 error at ff_hot_low (-3.27 %), the BP THD at ff_hot_low (-44.6 dBc)
and the phase margin at ss_cold_bcs (54.2 deg).

Two results missed in these runs. The start-up testbench then gained a fifth setting with a 50 ns largest step, and a rerun of startup at tt_wcs on revision 47f003f gave 1.56 us (the rerun figures are marked in the tables).

| Row | Where | Figure | Limit |
|---|---|---|---|
| Start-up | tt_wcs | no figure, the run failed | at most 20 us |
| Q | mismatch at tt, samples 14 and 18 | 0.865 and 0.874 | 0.9 to 1.1 |
| Q | mismatch at tt after the mirror change, sample 14 | 0.879 | 0.9 to 1.1 |

The startup run at tt_wcs failed in its 1 ms vdd ramp. All four tolerance
settings of the testbench stopped between 0.447 ms and 0.470 ms (vdd near 1.5 V)
with "Timestep too small" and "trouble with node code0", so the zero-state case
was never reached. The 1 us ramp had settled in 0.89 us before that. A rerun of
the first setting outside signoff, with more nodes saved, shows the code pins and
the bit-0 latch of tune_dac steady at the stall, while the bias is just leaving
its zero state (vcn rising from 0.1 V to 0.5 V and iref near 5 nA). This points
to the bias start-up on the slow ramp, with code0 only the node that ngspice
names, but the cause is not shown. No figure exists for this crossing, and a run that cannot
finish counts as a failure.

The Q row carries no samples in the locked configuration, so signoff judges only
the run without mismatch, and `make mismatch` succeeds even where samples miss.
Two of the 30 samples are still below the specification's 0.9, and the mean less
three sigma is 0.84. The trim logs give
no direct cause. The two samples have f0 errors of +1.34 % and +0.96 % and BP
floors of -85.2 dB and -85.3 dB, which are not extreme. Q falls as the HP output
DC grows (a correlation of -0.5 with its magnitude over the 30 samples), and the
four lowest Q values come with 0.8 uA to 1.5 uA of it. This points at offsets in
the HP path, but the runs do not show it.

Every sample meets the BP THD row, although the mean plus three sigma (-37.8 dBc)
lies above -40 dBc.

## 7 Run times

The wall time of each command is listed below. The crossing runs were made four
at a time in separate clones on a shared machine with eight cores, and each used
one core. The mismatch runs used four cores each.

| Command | Wall time |
|---|---|
| trim at one crossing | 100 s to 256 s |
| thd at one crossing | 212 s to 380 s |
| stab at one crossing | 50 s to 235 s |
| startup at one crossing | 114 s to 252 s (tt_wcs failed after 219 s) |
| thd at cold, and at fast | 363 s, and 267 s |
| trim, 30 samples at tt, -j 4 | 1454 s |
| thd, 30 samples at tt, -j 4 | 2811 s |
