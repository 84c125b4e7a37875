# pilot_bpf datasheet

pilot_bpf is a current-mode band-pass filter that selects the 2 MHz supervisory
pilot tone from the monitor-photodiode current of an optical transceiver. It is
a two-loop KHN biquad of three current conveyor transconductance amplifiers
(CCTAs) with Q = 1, built in IHP SG13G2 with sg13_hv MOS on one 3.3 V rail. The
BP output falls at least 60 dB below its peak at 100 Hz, because the Z node of
each CCTA is a regulated-cascode node with R_Z near 10 GOhm. A 4-bit register
sets the transconductor tails and tunes f0 to 2.0 MHz at every corner.

## 1 Description

The input current enters X of U3, a current follower whose Z node is closed on
its own transconductor. U1 and U2 are the two integrators, each a CCTA with its
integrating capacitor (3.41 pF of cap_cmim) inside the cell. The BP output is
taken from op2 of U1, the LP output from op2 of U2 and the HP output from op2 of
U3. Both loops return to X of U3, the damping loop from on1 of U1 and the LP
loop from op1 of U2.

The floor of such a biquad at low frequency is G_p2/g_m2, the output
conductance of the second integrator's Z node over its transconductance
(section 3.2 of "Study of Practical Problems in Two-Loop CCTA Based Biquad:
Finite Attenuations in Stop Bands"). Published designs reach 20 dB to 40 dB.
Here both the PMOS copy and the NMOS sink at each Z node are cascodes whose
gates are driven by a booster amplifier, which raises g_m R_Z of the drawn
integrator above 3e5.

The pole frequency is g_m/(2 pi C). g_m follows the tail current
I_u (N0 + code) of the PMOS pair, with I_u = 0.987 uA and N0 = 9, and the bias is
a constant-g_m beta multiplier on rppd, so f0 tracks 1/(R C) before tuning.

The X side of U3 sinks 4.25 uA more than its Z side, so that this much of the
photocurrent's DC is removed ahead of the loops. The LP loop then holds only
the rest of the DC on the pair of U2, which keeps its second harmonic low.

## 2 Block diagram

The blocks and their signal flow are shown below.

```
 photodiode --> iin = X3 --[U3 ccta_in]-- Z3 <-- on1 of U3
                            op1 --> X1 --[U1 ccta]-- Z1 -- C1 (in ccta)
                            op2 --> hp    op1 --> X2 --[U2 ccta]-- Z2 -- C2 (in ccta)
                                          op2 --> bp    op1 --> X3
                                          on1 --> X3    op2 --> lp
                                                        on1 --> vss (spare)
 bias     --> vref, vbn, vcn, vbp, vcp to every CCTA, iref to tune_dac
 clk, rst_n, load, d[3:0] --> tune_reg (1.2 V) --> code[3:0]
 code[3:0] --> tune_dac (level shifters, binary DAC) --> itail1..3
```

| Block | Cell | Content |
|---|---|---|
| U1, U2 | ccta | class-A CCII with regulated-cascode Z copy, PMOS pair with cascoded outputs op1, op2 and on1, integrating capacitor |
| U3 | ccta_in | the same topology with an X stage sized for the photodiode and a small pair |
| bias | bias | constant-g_m beta multiplier on rppd with start-up, cascode biases and vref at about 0.45 vdd |
| tune_dac | tune_dac | four 1.2 V to 3.3 V level shifters and a binary current DAC with three matched tail outputs |
| tune_reg | tune_reg | 4-bit code register in the 1.2 V standard cells |

## 3 Ports

The ports of the analog assembly (spice/pilot_bpf.spice) are listed below.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V (2.97 V to 3.63 V), 0 V | analog supply |
| vdd_d | supply | 1.2 V (1.08 V to 1.32 V) | tune_reg and the input side of the level shifters |
| iin | current in | node near 0.45 vdd | photocurrent into X of U3, 0 uA to 3 uA DC, tone peak not above the DC |
| hp, bp | current out | into the next stage | around zero DC |
| lp | current out | into the next stage | the pre-cancel current (4.25 uA by design) less the input DC, plus the LP signal |
| code0..code3 | in | 1.2 V CMOS | tuning code from tune_reg, code0 the LSB |

Each output is meant to drive a current input near 1.5 V. The testbenches load
every output with 1 kOhm in parallel with 0.5 pF to 1.5 V and feed iin from a
photodiode model with a 2 pF junction and a 100 MOhm shunt, cathode at vdd.

## 4 Tuning register

tune_reg (rtl/tune_reg.sv) holds the code in the 1.2 V domain. Its ports are
listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz at most, rising edge active |
| rst_n | in | asynchronous reset, active low |
| load | in | takes d on the next rising edge of clk while high |
| d[3:0] | in | code to be loaded |
| code[3:0] | out | to code0..code3 of the analog part |

The register behaves as given in the following table.

| Condition | code[3:0] |
|---|---|
| rst_n low | 6 (reset code) |
| rising clk, load high | d[3:0], all four bits on one edge |
| rising clk, load low | held |

## 5 Electrical characteristics

The electrical table below gives every row of the specification with its least
and greatest figure over the four corners tt (3.3 V, 27 C), slow (ss, 2.97 V,
-40 C, wcs passives), fast (ff, 3.63 V, 105 C, bcs) and cold (ff, 3.63 V,
-40 C, bcs). The source column says what each testbench simulated. ccta_in,
bias and tune_dac are not drawn and ran on their schematics with estimated
wire loads in every transistor testbench.

<!-- electrical: generated by doc/datasheet.py -->
The figures below are from the clean-clone CI run of revision 23c1c01. Each cell gives the figure and, in parentheses, the corner or the sample statistic that gave it.

| Row | Figure | Limit | Least | Greatest | Source |
|---|---|---|---|---|---|
| bp_floor | BP gain at 100 Hz below the BP peak, after tuning | at most -60 dB | -86.91 dB (cold) | -85.73 dB (fast) | transistors, U1 and U2 extracted |
| bp_floor_70 | Stretch, BP floor 70 dB below the peak | at most -70 dB, stretch | -86.91 dB (cold) | -85.73 dB (fast) | transistors, U1 and U2 extracted |
| f0_error | f0 from 2.0 MHz after tuning | -4 to 4 % | -3.021 % (fast) | 2.571 % (cold) | transistors, U1 and U2 extracted |
| f0_untrimmed | f0 at the reset code, reported | reported, stretch | 1.655 MHz (slow) | 2.655 MHz (fast) | transistors, U1 and U2 extracted |
| q | Q of BP after tuning | 0.9 to 1.1 | 0.9503 (slow) | 1.055 (cold) | transistors, U1 and U2 extracted |
| lp_dc_gain | LP DC current gain at 3 sigma, mismatch at typical | -0.5 to 0.5 dB, 3sigma of 30 samples | -0.2835 dB (mean - 3 sigma) | 0.2981 dB (mean + 3 sigma) | transistors, U1 and U2 extracted |
| bp_thd | BP THD, 2 uA peak at 2.0 MHz, after tuning | at most -40 dBc | -53.18 dBc (tt) | -45.27 dBc (fast) | transistors, U1 and U2 extracted, tune_reg netlist |
| power | Supply power from both supplies at the reset code | at most 1.5 mW | 1.338 mW (tt) | 1.338 mW (tt) | transistors, U1 and U2 extracted |
| tone_gain_typical | 2 MHz tone to BP at the reset code, no tuning | -1 to 1 dB | 0.5224 dB (tt) | 0.5224 dB (tt) | transistors, U1 and U2 extracted |
| tone_gain | 2 MHz tone to BP after tuning | -1 to 1 dB | 0.3677 dB (slow) | 0.8608 dB (cold) | transistors, U1 and U2 extracted, tune_reg netlist |
| loop_pm | Least phase margin of the loops in the CCTAs | at least 45 deg | 54.86 deg (fast) | 60.73 deg (slow) | transistors, U1 and U2 extracted |
| startup | Bias within 5% of its running current after the ramp | at most 20 us | 1.128 us (fast) | 5.474 us (slow) | transistors, U1 and U2 extracted |
| model_floor_agree | Model against transistors on the BP floor | at most 2 dB | 0.06218 dB (slow) | 0.1273 dB (cold) | model, fitted to transistors with U1 and U2 extracted |
| model_floor | BP floor of the model at 100 Hz, worst over every code | at most -60 dB | -85.68 dB (cold) | -82 dB (slow) | model, fitted to transistors with U1 and U2 extracted |
| logic_bench | Self-checking testbench of tune_reg | at most 0 | 0 (one run) | 0 (one run) | RTL in Icarus |
| logic_reset | Unknown outputs after reset in Icarus | at most 0 | 0 (one run) | 0 (one run) | RTL in Icarus |
| logic_setup_slack | Worst setup slack of tune_reg, slow and fast | at least 0 ns | 15.25 ns (one run) | 15.25 ns (one run) | routed tune_reg |
| logic_hold_slack | Worst hold slack of tune_reg, slow and fast | at least 0 ns | 0.1868 ns (one run) | 0.1868 ns (one run) | routed tune_reg |
| logic_route | Router and DRC violations of tune_reg | at most 0 | 0 (one run) | 0 (one run) | routed tune_reg |
| gm_rz | DC gain g_m R_Z of the extracted integrating CCTA, least over codes | at least 1000 | 3.413e+05 (slow) | 3.822e+05 (tt) | extracted ccta |
| gm_rz_70 | Stretch, g_m R_Z for a 70 dB floor | at least 3162, stretch | 3.413e+05 (slow) | 3.822e+05 (tt) | extracted ccta |
| area | Area of the drawn ccta with its capacitor, reported for the datasheet | reported, stretch | 1.122e+04 um2 (the bounding box of ccta) | 1.122e+04 um2 (the bounding box of ccta) | drawn ccta |
<!-- end of electrical -->

<!-- offsets: generated by doc/datasheet.py -->
The output DC currents below are from trim in the clean-clone CI run of revision 23c1c01, at the chosen code with 2 uA of input DC, positive out of the pin into its load.

| Corner | Code | hp | bp | lp | Supply current |
|---|---|---|---|---|---|
| tt | 5 | -0.06 uA | -0.06 uA | +1.90 uA | 392.3 uA |
| slow | 12 | -0.03 uA | -0.03 uA | +0.73 uA | 336.3 uA |
| fast | 0 | +0.05 uA | +0.05 uA | +4.39 uA | 477.7 uA |
| cold | 2 | -0.17 uA | -0.17 uA | +0.89 uA | 320.7 uA |
<!-- end of offsets -->

## 6 Curves

The BP, HP and LP responses at the four corners, each at the code chosen by
trim, are shown in the plots below. They and the plot of f0 against code were
made by doc/plots/plots.py from one run of
`signoff sim signoff/pilot_bpf.toml trim --corner X` at each corner on
revision e83465d, whose circuit is the one described here.

![BP response](plots/response_bp.png)

![HP response](plots/response_hp.png)

![LP response](plots/response_lp.png)

![f0 against code](plots/f0_code.png)

The BP THD against the tone peak, from the model biquad tuned at each corner,
is shown below. It was made by doc/plots/thd_amplitude.py from the runs of
`make model-thd` recorded in doc/model_records.md. A tone above the DC would
reverse the photocurrent, so no point is run there. The drawn ccta follows.

![BP THD against amplitude](plots/thd_amplitude.png)

![Drawn ccta](plots/ccta_layout.png)

## 7 Tuning procedure

f0 rises with the code at every corner, by 2.5% a step at code 15 to 6.9% at
code 0, so a bisection needs at most five measurements. The steps below tune
one part.

1. Hold rst_n low while vdd and vdd_d come up, which sets code 6.
2. Release rst_n and apply a 2.0 MHz tone with at least its own peak as DC.
3. For each code tried, put it on d[3:0], raise load for one rising clk edge,
   wait 20 us and read the BP amplitude.
4. Bisect on the code for the BP peak at 2.0 MHz, or take the code with the
   largest BP amplitude. The tuning error is then at most half a step.

## 8 Layout and area

The integrating CCTA is drawn with its capacitor by layout/ccta.py. Its mirror
families and its pair are common-centroid rows with dummies at the ends, and
its X-side and Z-side copies are interleaved. The drawn cell passes the kit's
DRC and LVS in signoff/ccta.toml.

The project's own script for LU.b and the wide-metal spacing rules is not
written. Both rules are in the kit's KLayout deck that the drc check of
signoff/ccta.toml runs on the drawn ccta, and the project writes no copy of a
check that its sign-off makes.

<!-- area: generated by doc/datasheet.py -->
The drawn ccta measures 11221 um2 in the clean-clone CI run of revision 23c1c01. The other analog blocks are not drawn, and their areas are estimates: the device area of each schematic (gate W L, capacitor plates and resistor bodies) times the ratio of drawn area to device area of the ccta (3.61).

| Block | Count | Area each | Source |
|---|---|---|---|
| ccta (U1, U2) | 2 | 11221 um2 | drawn, bounding box from signoff |
| ccta_in | 1 | 5678 um2 | estimate |
| bias | 1 | 23867 um2 | estimate |
| tune_dac | 1 | 5698 um2 | estimate |
| analog part | | 57685 um2 | estimate, without tune_reg and wiring |
<!-- end of area -->

tune_reg is placed and routed by the stock flow in a die of 100 um by 100 um
with a core of 65 um by 65 um, and its 12 cells hold 276 um2 of cell area
(doc/tune_reg.md).

## 9 Model

model/ccta.va is a Verilog-A model of one CCTA: X follows Y through R_X, the X
current is copied to Z through a fitted pole and zero, Z sees R_Z and C_Z, and
the outputs carry plus and minus g_m (V_Z - vref) through R_+x and R_-x, with
the square law of the pair against its tail current. model/extract.py fits the
parameters of U1, U2 and U3 from block testbenches at the corner being run,
each instance wired as the assembly wires it, and the model testbench sweeps
all 16 codes of the model biquad. model/stopband.py predicts the stop-band
levels from the fitted conductances (eqs. 10, 11, 14 and 16 of the study).
doc/model.md gives the equations and the extraction in full.

The fitted parameters of U2 at code 6 are given below, from
`signoff sim signoff/pilot_bpf.toml model --corner CORNER` on revision 57d1190.

| Parameter | tt | slow | fast | cold |
|---|---|---|---|---|
| R_Z | 12.3 GOhm | 12.4 GOhm | 10.7 GOhm | 8.6 GOhm |
| g_m at the DC level | 42.4 uS | 39.0 uS | 45.7 uS | 47.5 uS |
| g_m R_Z, least of codes 0, 6 and 15 | 3.9e5 | 3.6e5 | 3.7e5 | 3.1e5 |
| C_Z | 3.46 pF | 3.80 pF | 3.12 pF | 3.12 pF |
| R_X at 2 MHz | 178 Ohm | 243 Ohm | 145 Ohm | 143 Ohm |
| BP floor of eq. 14, reset code | -114.4 dB | -113.7 dB | -113.8 dB | -112.3 dB |

## 10 Verification

CI builds the GDS and the model, runs pytest, and runs `signoff run` on
signoff/ccta.toml and signoff/pilot_bpf.toml at the four corners of the table
above. The planted faults below must each fail their row.

| Fault | Change | Row that fails |
|---|---|---|
| 1 | cascode gate of U2's NMOS Z sink joined to vdd in the assembly | bp_floor, and model_floor through the extraction |
| 2 | start-up branch of the bias removed | startup |
| 3 | drain of the mirror copy XMk12 left open in the layout script | lvs of the drawn ccta |
| 4 | reset value of tune_reg changed | logic_bench |

The routed tune_reg is checked by the router and by the kit's maximal KLayout
deck with its density rules switched off, because metal and active density are
met by the fill of the chip that holds the IP, not by a 100 um block
(doc/notes/tune_reg-drc-density.md). Those density rules are therefore not run
on tune_reg.

The corner crossings and the mismatch record are in doc/corners.md, and the
long records on the model in doc/model_records.md. Two records miss and are
listed in signoff/pending: Q under mismatch at tt falls below 0.9 in one of 30
samples (0.879), and the model testbench at the ss_cold_bcs crossing stops in
the block testbench of U3 (doc/notes/model-record-ss-cold-bcs.md).
