# pilot_bpf behavioural CCTA model

The Verilog-A model model/ccta.va describes one CCTA of the biquad by its
small-signal parameters and the large-signal law of its PMOS pair. One module
(ccta_va) serves U1, U2 and U3, each with its own parameter set, which
model/extract.py fits from block testbenches of the transistor cells at the
corner being run. The model testbench (benches/model.py) puts three model
instances into a copy of the assembly, with the transistor bias and tune_dac
cells, and sweeps all 16 codes. OpenVAF compiles the model to
build/model/ccta.osdi (`make model`), and signoff/pilot_bpf.toml loads it
through `[spice] osdi`. signoff loads it only into decks of its own, so the
decks of the model testbench load it themselves.

## 1 Equations

The model follows the CCTA of section 2 of "Study of Practical Problems in
Two-Loop CCTA Based Biquad: Finite Attenuations in Stop Bands", with the
parasitic resistances and capacitances of its section 3 at every port. The
port currents are listed in the following table, counted into the port, with
H_xz(s) = (1 + s tau_z)/(1 + s tau_p) and H_p(s) = (1 + s tau_gz)/(1 + s tau_gp).

| Port | Current into the port |
|---|---|
| x | i_x = (V_x - V_y)/R_X, plus C_X to vss |
| y | V_y/R_Y, plus C_Y |
| z | -s_z k_z H_xz(s) i_x - i_z0 + V_z/R_Z, plus C_Z |
| op1 | -H_p(s) i_d - i_op1_0 + V_op1/R_+x, plus C_op1 |
| op2 | -k_op2 H_p(s) i_d - i_op2_0 + V_op2/R_+x, plus C_op2 |
| on1 | k_on1 H_p(s) i_d - i_on1_0 + V_on1/R_-x, plus C_on1 |
| itail | (V_vdd - V_itail - v_tail)/r_tail, the load that tune_dac sees |

The pair current follows the square law with the balance transconductance
g_m = gm_ref (I_T/i_ref)^gm_exp:

    i_d = g_m V_d sqrt(1 - (g_m V_d / 2 I_T)^2)    for |V_d| < sqrt(2) I_T/g_m
    i_d = +/- I_T                                   beyond

with V_d = V_zr - V_vref. The third-order term of this law gives HD3 =
(V_d/V_ov,eff)^2/32 with V_ov,eff = I_T/g_m, so the model carries the pair's
distortion as well. The tail current I_T is the parameter i_tail, which the
testbench sets for each code from the DAC line I_u (N0 + code) of the
extraction. The model is continuous-time only, because OpenVAF gives wrong
results for cross, timer, transition, idtmod and absdelay.

C_Z includes the integrating capacitor of ccta. The copy sign s_z and the
output gains k_op2 and k_on1 are measured, never assumed. The offsets i_z0,
i_op1_0, i_op2_0 and i_on1_0 make the model hold the DC levels of the
transistor biquad, including the 4.25 uA pre-cancel of ccta_in.

## 2 Extraction

Each instance is simulated alone, wired at every port as spice/pilot_bpf.spice
wires it, with the bias and tune_dac cells of the assembly as its fixture and
a copy of the tail diode on each other DAC output. The ports y, x, z, op1, op2,
on1 and itail are each reached through a 0 V ammeter, so ports that share a
net (z and on1 of U3) are measured apart, and a wrong net in the assembly
reaches the block testbench as it stands. The X net is driven by a current
source at its DC current in the biquad, and the nets of Z and of the outputs
are held by voltage sources at their DC levels in the biquad. The levels and
X currents come from the transistor biquad at the reset code, run with
ammeters at the X ports, the operating-point seed and the running-state check
of the fixture package (fixture/).

Every step below is a three-point DC sweep about the DC level. The
parameters are taken as listed in the following table.

| Parameter | Measurement |
|---|---|
| R_Z, g_m | Z net held 10 mV above and below its DC level, at codes 0, 6 and 15 |
| i_unit, N0 | DAC tail at codes 0 and 15, with code 6 within a quarter unit of the line |
| gm_ref, i_ref, gm_exp | g_m at balance from the pair law, against the tail line, exactly through code 6 and fitted in log-log over codes 0 and 15 |
| k_op2, k_on1 | op2 and on1 against op1 in the same Z steps, each corrected for its own port's step |
| R_+x, R_-x, R_Y | each port stepped by 10 mV about its net through its ammeter |
| s_z, k_z | Z current against a 0.2 uA step of the X current |
| R_X | real part of the X impedance at 2 MHz |
| C_X | X admittance at 1 GHz, far above the X loop |
| C_Z, C_Y, C_op1, C_op2, C_on1 | port admittance at 2 MHz, Z together with the pair gate zr |
| tau_z, tau_p | least-squares fit of the X-to-Z transfer at 1 MHz to 4 MHz, with the share of C_X put back |
| tau_gz, tau_gp | least-squares fit of op1 against V_Z at 1 MHz to 4 MHz |
| offsets | port currents at the DC level, less the model's own terms |

R_Y is held at 1e15 Ohm when the gate draws no measurable current. The fitted
parameters are written to model_params.json in the run folder.

## 3 Model testbench

The model biquad is the assembly with each CCTA instance line replaced by a
model instance on the same nets, driven by the photodiode model and loaded by
the next-stage models of the fixture package. Its op is seeded at the bias and
tune_dac nodes only, and at every code a 1 us transient from the op must keep
every Z node within 5 mV and the DAC current into each model within a quarter
unit of its i_tail. The testbench prints the following figures.

| Figure | Meaning |
|---|---|
| bp_floor_db | BP at 100 Hz against the BP peak, the worst of the 16 codes of the model biquad |
| floor_err_db | magnitude of the worse model error against the transistor biquad at the reset code, at 100 Hz and at 1 Hz |
| predicted_floor_db | BP floor of eq. 14 of the study from the extracted g_m and node conductances at the reset code, beside model_floor_1hz_db and transistor_floor_1hz_db |
| u1_rz_gohm, u1_gm_us, ... | extracted parameters of each instance |
| cpu_s | CPU time of the ngspice runs |

The prediction takes G_p1 = 1/R_Z1, G_p2 = 1/R_Z2 and G_p3 = 1/R_Z3 + 1/R_-x3,
as section 3 of the study does.

## 4 Results

The figures below come from `signoff sim signoff/pilot_bpf.toml model --corner
CORNER` at the four locked corners on revision 57d1190. U1 and U2 ran on the
extracted netlist of the drawn ccta, ccta_in, bias and tune_dac on their
schematics. The floors are given against the BP peak.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| bp_floor_db, worst code (code 0 at every corner) | -83.7 dB | -82.0 dB | -85.5 dB | -85.7 dB | at most -60 dB |
| floor_err_db | 0.11 dB | 0.07 dB | 0.09 dB | 0.13 dB | at most 2 dB |
| BP at 100 Hz, model / transistors, reset code | -86.30 / -86.37 dB | -84.54 / -84.60 dB | -88.34 / -88.43 dB | -88.26 / -88.35 dB | |
| BP at 1 Hz, model / transistors, reset code | -114.6 / -114.7 dB | -113.7 / -113.7 dB | -114.6 / -114.7 dB | -112.8 / -112.9 dB | |
| BP floor of eq. 14, reset code | -114.4 dB | -113.7 dB | -113.8 dB | -112.3 dB | |
| f0 at the reset code, model / transistors | 2.014 / 2.050 MHz | 1.633 / 1.655 MHz | 2.585 / 2.655 MHz | 2.409 / 2.454 MHz | |
| Q at the reset code, model / transistors | 1.018 / 0.977 | 1.025 / 0.991 | 1.003 / 0.947 | 1.075 / 1.028 | |
| BP peak, model / transistors | +0.46 / +0.52 dB | +0.41 / +0.47 dB | +0.55 / +0.64 dB | +0.70 / +0.79 dB | |
| CPU time of the ngspice runs | 118 s | 92 s | 101 s | 166 s | |

The extracted parameters of the three instances at code 6 are given in the
following table.

| Parameter | U3 at tt | U1 at tt | U2 at tt | U2 at slow | U2 at fast | U2 at cold |
|---|---|---|---|---|---|---|
| R_Z | 0.86 GOhm | 12.5 GOhm | 12.3 GOhm | 12.4 GOhm | 10.7 GOhm | 8.6 GOhm |
| g_m at the DC level | 56.5 uS | 42.7 uS | 42.4 uS | 39.0 uS | 45.7 uS | 47.5 uS |
| g_m R_Z, code 6 | 4.9e4 | 5.3e5 | 5.2e5 | 4.9e5 | 4.9e5 | 4.1e5 |
| g_m R_Z, least of codes 0, 6, 15 | 3.6e4 | 4.0e5 | 3.9e5 | 3.6e5 | 3.7e5 | 3.1e5 |
| C_Z | 0.112 pF | 3.46 pF | 3.46 pF | 3.80 pF | 3.12 pF | 3.12 pF |
| R_X at 2 MHz | 198 Ohm | 178 Ohm | 178 Ohm | 243 Ohm | 145 Ohm | 143 Ohm |
| X-to-Z phase at 2 MHz (lead positive) | +23.4 mrad | +20.9 mrad | +20.9 mrad | +25.6 mrad | +17.9 mrad | +14.4 mrad |
| Pair-to-output lag at 2 MHz | 9.6 mrad | 42.0 mrad | 42.3 mrad | 46.1 mrad | 41.3 mrad | 40.8 mrad |
| gm_exp | 0.589 | 0.549 | 0.551 | 0.556 | 0.554 | 0.550 |

At tt the zgain testbench of signoff/ccta.toml gives g_m = 42.36 uS, R_Z =
12.27 GOhm and g_m R_Z = 5.20e5 at code 6, and 3.82e5 as its least over codes
0, 6 and 15, against 5.23e5 and 3.91e5 from the extraction of U2.

With planted fault 1 applied to a copy (tests/faults/u2_sink_cascode_to_vdd.patch),
the same command at tt extracted R_Z = 2.3 MOhm for U2 (g_m R_Z = 99) and gave
bp_floor_db = -37.9 dB, which fails spec:model_floor, while floor_err_db stayed
at 0.08 dB against the transistor biquad of the same assembly.
