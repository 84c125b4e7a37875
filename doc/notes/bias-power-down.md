# Bias power-down

The bias cell has a power-down mode controlled by en, a 1.2 V input, as section 16 of the pilot_bpf architecture and budgets describes. A fifth level shifter, built like those of the tail DAC, brings en into the 3.3 V domain, where two inverters make run and the output pd. With en low, PMOS clamps hold vbp and vcp at vdd, NMOS clamps hold vbn and vcn at vss, a PMOS switch opens the top of the vref divider so that vref falls to vss, and iref stops because its source is gated by vbp and vcp. The start-up chain is cut at st and st is held at vss, so the kicks stay off and the chain carries no current. pd is high while en is low and drives only the gate of a small NMOS sink in ccta_in.

The ports of the cell are listed in the following table.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V, 0 V | analog supply |
| vdd_d | supply | 1.2 V | input side of the en level shifter |
| en | in | 1.2 V CMOS | high runs the bias, low powers it down; reads low with vdd_d off |
| vref, vbn, vcn, vbp, vcp | out | analog | reference and mirror and cascode biases |
| iref | out | current | reference current into the tail DAC |
| pd | out | 3.3 V CMOS | high in power-down |

## 1 Level shifter pull-up

en must read low while vdd_d is off, when neither pull-down of the latch conducts. latch_n therefore has a weak pull-up that takes nothing from the bias, one PMOS of 0.3 um by 100 um with its gate at vss. It conducts only while en holds latch_n low, and then adds 0.30 uA at tt, 0.27 uA at slow, 0.31 uA at fast and 0.49 uA at cold to the running supply current (bias_op, revision e21fadd, against revision 946cbae).

## 2 Figures

The block decks were run by hand at each corner, with the .lib sections, vdd, vddd and temperature of that corner substituted in a copy of the deck. The power-down figures of bias_op come from the end of a 40 us transient in which en falls at 1 us. They are listed in the following table (revision e21fadd).

| Figure | tt | slow | fast | cold |
|---|---|---|---|---|
| Bias current from vdd and vdd_d in power-down | 0.019 nA | 0.003 nA | 2.23 nA | 0.11 nA |
| Largest distance of vbn, vcn, vbp, vcp from their rails | 0.03 uV | 0.01 uV | 0.99 uV | 0.06 uV |
| vref in power-down | 1.5 uV | 0.001 uV | 284 uV | 10.6 uV |
| iref in power-down | 0.005 nA | 0.003 nA | 0.23 nA | 0.015 nA |
| Settling from en rising to 5% of the running current (bias_startup) | 1.53 us | 1.80 us | 1.36 us | 1.19 us |
| Worst start of bias_startup (t_us) | 1.53 us | 1.80 us | 1.36 us | 1.19 us |

With vdd_d off after a 1 us vdd ramp, pd reads vdd and iref stays below 0.21 nA at every corner. When vdd_d and en rise at 20 us the cell runs at its running current, and when they fall again at 40 us it returns to power-down, with pd at vdd and iref below 0.25 nA at 51 us (bias_startup, sixth copy).

With en high, the running figures of bias_op are those of revision 946cbae within 0.02 mV on vbn, vcn, vbp and vcp and within 0.14 nA on iref at every corner. vref is 0.46 mV to 0.59 mV lower, because the divider switch adds about 0.3 kOhm at its top. In the biquad, trim at tt gives f0 of 2.0497 MHz at code 6, Q of 0.98408 and a supply current of 392.57 uA, against 2.0497 MHz, 0.98408 and 392.28 uA on revision 946cbae.

## 3 Attempts

The attempts are recorded below. Attempt 1 ran on revision 946cbae with the changes described, attempt 2 is revision 9fde777 and attempt 3 is revision e21fadd.

| Attempt | Change | Result |
|---|---|---|
| 1 | power-down as above, pull-up of three 0.3 um by 50 um PMOS in series, third start-up kick 0.3 um by 4 um | block decks met at every corner, startup in the biquad slower (3.60 us at tt against 1.75 us before) |
| 2 | third kick 0.3 um by 16 um | startup 1.15 us at tt, 0.83 us at cold and 1.05 us at fast, but no seeding state at slow |
| 3 | pull-up as one 0.3 um by 100 um PMOS | every case met, figures above |

During the bring-up of attempt 1 the start-up chain was first cut at its top (XMS1). The DC solution of the power-down state then gave NaN on every node in its first iteration (bias_startup at tt), because s1 to s5 floated between off devices. The chain is now cut at st (XMS6), so s1 to s5 sit at vdd in power-down and the solution converges at once. The third kick of attempt 1 is described in the bias start-up note on vcn.

In attempt 2 the seeding of the biquad at slow stopped with "timestep too small" at xbias.pa, xbias.na and code0 under all five of its transient operating-point settings (`signoff sim signoff/pilot_bpf.toml startup --corner slow`, revision 9fde777). The transient operating point of the bias cell alone with its block loads, in the first seeding setting (optran 0 0 0 2n 6u 3u), stopped at tt and at slow, and at slow within its first 10 ns. At slow it ran through without the pull-up, with one 0.3 um by 50 um device and with three 0.3 um by 10 um devices in series, and stopped with three 0.3 um by 20 um devices in series. Two 0.3 um by 50 um devices in series ran through at slow and stopped at tt. One 0.3 um by 100 um device ran through at all four corners. No stack of long devices is used, and attempt 3 takes one 0.3 um by 100 um device. With it the startup testbench at slow seeds and settles in 1.34 us (revision e21fadd).

## 4 Start-up in the biquad

The startup testbench gives the following figures at revision e21fadd, with en tied to vdd_d in the assembly.

| Corner | 1 us ramp | 1 ms ramp | Zero state | t_us |
|---|---|---|---|---|
| tt | 0.75 us | 0 us | 1.15 us | 1.15 us |
| slow | 0.89 us | 0 us | 1.34 us | 1.34 us |
| fast | 0.57 us | 0 us | 1.05 us | 1.05 us |
| cold | 0.50 us | 0 us | 0.83 us | 0.83 us |

With the start-up branch removed (planted fault 2, applied to a copy of revision e21fadd), the DC operating point of the running state fails at cold, so the testbench reports t_us = 50 us, the run length, and the startup row is missed (`signoff sim signoff/pilot_bpf.toml startup --corner cold` in that copy).
