# pilot_bpf

pilot_bpf is a current-mode band-pass filter that selects the 2 MHz supervisory
pilot tone from the monitor-photodiode current of an optical transceiver. It is
a two-loop KHN biquad of three current conveyor transconductance amplifiers
(CCTAs), set to Q = 1, in IHP SG13G2 with sg13_hv MOS on one 3.3 V rail. Its
main figure is a BP floor at least 60 dB below the peak at 100 Hz. The floor of
such a biquad is G_p2/g_m2, set by the output conductance of the second
integrator's Z node (section 3.2 of "Study of Practical Problems in Two-Loop
CCTA Based Biquad: Finite Attenuations in Stop Bands"). Every Z node here is a
regulated-cascode node. The integrating CCTA is drawn with its capacitor, and
its extracted netlist gives R_Z of 10 to 12 GOhm and g_m R_Z of at least
3.4e5 over the codes and corners (zgain, section 4), where 1000 meets the
60 dB floor. The datasheet is doc/datasheet.md.

## 1 Block diagram

```
 photodiode --> iin = X3 --[U3 ccta_in]-- Z3 <-- on1 of U3
                            op1 --> X1 --[U1 ccta]-- Z1 -- C1 (in ccta)
                            op2 --> hp    op1 --> X2 --[U2 ccta]-- Z2 -- C2 (in ccta)
                                          op2 --> bp    op1 --> X3
                                          on1 --> X3    op2 --> lp
                                                        on1 --> vss (spare)
 bias     --> vref, vbn, vcn, vbp, vcp to every CCTA, iref to tune_dac
 code[3:0] (1.2 V) --> tune_dac (level shifters, binary DAC) --> itail1..3
```

Each CCTA is a class-A CCII (error amplifier, PMOS output stage, X-to-Z copy by
a PMOS regulated-cascode mirror and an NMOS regulated-cascode sink) followed by
a PMOS differential pair with cascoded outputs op1, op2 and on1. The pole
frequency is g_m/(2 pi C) and is tuned by the tail current
I_u (N0 + code), with N0 = 9 and I_u = 0.987 uA. The reset code is 6.

The X side of ccta_in sinks 4.25 uA more than its Z side, so that much of the
photocurrent's DC is taken before the loops. The LP loop then holds only
I_dc - 4.25 uA on the pair of U2, which keeps its HD2 low at the corners with
the fewest tail units (doc/notes/thd-cold-precancel.md).

## 2 Ports

The ports of the assembly `pilot_bpf` (spice/pilot_bpf.spice) are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V (2.97 V to 3.63 V), 0 V | analog supply |
| vdd_d | supply | 1.2 V | input side of the code level shifters; with vdd_d off the code reads 0 |
| iin | current in | node at 0.45 vdd | photocurrent into X of U3, 0 uA to 3 uA DC |
| hp, bp | current out | into the next stage | around zero DC |
| lp | current out | into the next stage | carries 4.25 uA less the DC of the input |
| code0..code3 | in | 1.2 V CMOS | tuning code, code0 the LSB |

## 3 Results

The table below gives the least and greatest figure of each row over the four
locked corners (tt, slow, fast and cold), from one clean-clone run of .ci/run on
revision 23c1c01, whose circuit is the one on main. That run ended in SIGNOFF
PASS for both signoff/ccta.toml and signoff/pilot_bpf.toml. U1 and U2 ran on the
extracted netlist of the drawn ccta, thd loaded its code through the
synthesised tune_reg on the kit's standard-cell SPICE, and ccta_in, bias and
tune_dac ran on their schematics with estimated wire loads. The datasheet
(doc/datasheet.md) gives every row with its corners.

| Figure | Limit | Least | Greatest | Worst corner |
|---|---|---|---|---|
| BP floor at 100 Hz | at most -60 dB (stretch -70 dB) | -86.9 dB | -85.7 dB | fast |
| f0 error after tuning | +/- 4% | -3.02% | +2.57% | fast |
| f0 at the reset code, untrimmed | reported | 1.655 MHz | 2.656 MHz | |
| Q | 0.9 to 1.1 | 0.950 | 1.055 | cold |
| BP THD, worse of 2 uA and 3 uA DC | at most -40 dBc | -53.2 dBc | -45.3 dBc | fast |
| Tone gain after tuning | +/- 1 dB | +0.37 dB | +0.86 dB | cold |
| Tone gain at the reset code, tt | +/- 1 dB | +0.52 dB | | tt |
| Supply power, tt | at most 1.5 mW | 1.338 mW | | tt |
| Least loop phase margin | at least 45 deg | 54.9 deg | 60.7 deg | fast |
| Start-up settling | at most 20 us | 1.1 us | 5.5 us | slow |
| LP DC gain, 3 sigma of 30 samples, tt | +/- 0.5 dB | -0.28 dB | +0.30 dB | tt |
| g_m R_Z of the extracted ccta (zgain, signoff/ccta.toml, tt, slow, fast) | at least 1000 (stretch 3162) | 3.4e5 | 3.8e5 | slow |
| BP floor of the Verilog-A model at 100 Hz, worst of 16 codes | at most -60 dB | -85.7 dB | -82.0 dB | slow |
| Model against transistors on the BP floor, 100 Hz and 1 Hz | at most 2 dB | 0.06 dB | 0.13 dB | cold |
| tune_reg testbench failures and unknowns after reset (Icarus) | 0 | 0 | 0 | one run |
| tune_reg setup and hold slack at 50 MHz, slow and fast, 5% derate | at least 0 ns | 0.19 ns (hold) | 15.25 ns (setup) | one run |
| tune_reg router and KLayout DRC violations | 0 | 0 | 0 | one run |

The LP gain spread is held by the 7 um by 1.4 um NMOS mirror family
(doc/notes/ccta-lp-gain-mismatch.md). At tt with 2 uA of input DC, trim gave
output DC currents of -0.06 uA (hp), -0.06 uA (bp) and +1.90 uA (lp, against
2.25 uA from the pre-cancel). The crossings and the mismatch record are in
doc/corners.md, and most of them ran before the NMOS mirror family was
enlarged. The model and its records are described in doc/model.md and
doc/model_records.md. Two records outside CI miss and stay in signoff/pending:
Q under mismatch at tt falls to 0.879 in one of 30 samples, and the model
testbench at the ss_cold_bcs crossing stops in the block testbench of U3.

The project's own script for LU.b and the wide-metal spacing rules is not
written. Both rules are in the kit's KLayout deck that the drc check of
signoff/ccta.toml runs on the drawn ccta, and the project writes no copy of a
check that its sign-off makes.

## 4 First-cut measurements

These figures were taken on the first cut and set the sizes. Runs marked
"block run" were made by hand on one block with an ideal stand-in bias and are
not part of CI, and their values belong to the block as it stood then.

| Quantity | Value | Run |
|---|---|---|
| R_Z of the ccta (U2), boosters working | 17.7 GOhm | block run at tt, current into a source on Z at 10 Hz |
| R_Z of the ccta, booster outputs held at their DC values | 140 MOhm | same block run |
| g_m of the ccta at a 10 uA tail, pair of 8 um by 1 um | 43.6 uS | block run at tt |
| Z3 capacitance, estimated as g_m3/(2 pi f) at the Z3 loop crossing near 55 MHz | about 130 fF | stab at tt, before the final pair change |
| Lag of U3 (follower) at 2 MHz | 10.9 mrad (tt), 14.7 (slow), 8.7 (fast) | stab in the sign-off run |
| Lag of U1 (integrator) at 2 MHz | 11.1 mrad (tt), 7.1 (slow), 15.7 (fast) | stab in the sign-off run |
| Lag of U2 (integrator) at 2 MHz | 2.2 mrad (tt), -0.6 (slow), 5.4 (fast) | stab in the sign-off run |
| Tuning exponent a | 0.59 | trim at tt, codes 0 and 15 |
| Integrating capacitor | 3.41 pF (47.7 um square cap_cmim, then the separate cell cint, now inside ccta) | sized for code 6 at 2.0 MHz, trim at tt |

The lag of each integrator is measured from its own X current, so the lag of
U2 excludes the lead that the Miller current of U1 gives its copy. No lead
resistor is fitted with the integrating capacitor, because Q stayed between
0.93 and 0.98 on the first cut without one, and between 0.950 and 1.055 in the
clean-clone CI run of revision b4f10df.

The HP output rises by about 4 dB between 10 MHz and 20 MHz, above the band of
interest, from the peaking of the X-to-Z copies above their X loop bandwidth.
No row covers it.

## 5 Use

Two commands rebuild everything on a fresh machine:

```
make sim    # the whole biquad at typical, printing the figures above
make test   # what CI runs: the tune_reg netlist, pytest, the GDS, the model, then signoff run on signoff/ccta.toml and signoff/pilot_bpf.toml
```

The tuning register tune_reg is described in doc/tune_reg.md. `make logic`
writes its synthesised SPICE netlist to build/logic/tune_reg.spice, and
`make flow` runs the stock OpenROAD flow on it into build/flow.

Two longer records are kept outside CI. `make crossings` runs trim, thd, stab
and startup at the nine crossing corners of benches/crossings.toml, and
`make mismatch` runs trim and thd over 30 mismatch samples at tt. Both write
their logs under build/, and their results are in doc/corners.md.
`make model-thd` records the BP distortion of the model against tone and DC at
the four corners, and `make model-crossings` runs the model testbench at the
nine crossings. Their results are in doc/model_records.md.

The project needs `signoff`, the sign-off command of this machine, as well as
ngspice 45, OpenVAF for the Verilog-A model and the IHP SG13G2 kit under
$PDK_ROOT. The tuning register needs
Icarus Verilog, Yosys, OpenROAD, KLayout and the OpenROAD flow scripts under
$FLOW_HOME. The measurement code needs
numpy, and the tests need pytest; .ci/run installs both from PyPI. `make sim`
runs six testbenches one after another at tt. The first five took 14 minutes
before tune_reg drove thd, and `make sim` has not been timed since. The model
testbench used 100 s of ngspice CPU time at tt in the clean-clone CI run of
revision 23c1c01.
`make test` took 22.7 minutes (1359 s) on eight cores in the clean-clone CI run
of revision 23c1c01 on an otherwise idle machine, and ended in SIGNOFF PASS for
both configurations. Its spec stage took 868 s and its faults stage 328 s. The
run of revision d44859e had taken 30.9 minutes (1855 s), and the seeds of the
DC state and the testbenches' own runs side by side were then changed
(doc/notes/ci-wall-time.md). Each testbench runs up to four ngspice runs at
once, each on one thread. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the list in signoff/pending, which CI
prints.

## 6 Files

| Path | Content |
|---|---|
| spice/ | one cell per file (ccta, ccta_in, bias, tune_dac) and the assembly pilot_bpf.spice |
| layout/ | the layout script of the ccta and its PNG writer |
| model/ | the Verilog-A CCTA model, its extraction script and the stop-band predictor |
| rtl/ | tune_reg.sv, the tuning register |
| flow/ | the OpenROAD flow configuration of tune_reg and its netlist scripts |
| benches/ | the testbenches (Python commands around ngspice decks and the tune_reg testbench and flow), benches/blocks/ with the block decks, and record.sh, which keeps each run of the records outside CI beside its log |
| measure/ | measurement code: responses, code search, spectra, Tian loop gain, settling |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, planted faults under tests/faults/ and test inputs under tests/cases/ |
| doc/ | the datasheet and its table generator, design review table, corner and mismatch record, model records, the tune_reg description, plots, and notes on the design failures met |
