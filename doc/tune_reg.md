# tune_reg tuning register

tune_reg holds the 4-bit tuning code of pilot_bpf. It is built from the kit's
1.2 V standard cells (sg13g2_stdcell) and runs at 50 MHz on the 1.2 V supply
vdd_d. Its outputs drive code0..code3 of the IP, which reach the tail DAC
through the level shifters of tune_dac. A rising clock edge with load high
takes the new code from d, and all four bits change on that edge. An
asynchronous active-low reset sets the reset code 6, at which the typical
corner lands at 2.0 MHz without tuning.

## 1 Ports

The ports of rtl/tune_reg.sv are listed in the following table.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | clock, 50 MHz, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| load | in | 1 | d is taken at a rising clk edge while load is high |
| d | in | 4 | new tuning code, d[0] the LSB |
| code | out | 4 | tuning code to code0..code3 of pilot_bpf, code[0] the LSB |

## 2 Register

The register holds one field, described in the following table.

| Field | Bits | Reset | Written |
|---|---|---|---|
| code | 3:0 | 6 (0110) | from d at a rising clk edge with load high, and held otherwise |

The reset acts at once and overrides the clock, so code reads 6 while rst_n is
low whatever load and d are.

## 3 Synthesised netlist

`make logic` synthesises tune_reg with Yosys on the typical Liberty (1.2 V,
25 C) and writes build/logic/tune_reg.spice. CI makes it before pytest and
before sign-off. The netlist holds 12 cells with 276 um2 of cell area, namely
four sg13g2_dfrbpq_1, two sg13g2_mux2_1, two sg13g2_a21oi_1, two sg13g2_nor2_1
and two sg13g2_inv_1. Bits 1 and 2 reset to 1, so they are stored inverted in
reset flip-flops and leave through an inverter.

The subcircuit has the port order below. Every instance follows the pin order
of the kit's own subcircuit, with VDD on vdd_d and VSS on vss.

```
.subckt tune_reg vdd_d vss clk rst_n load d0 d1 d2 d3 code0 code1 code2 code3
```

A testbench of the whole circuit includes the kit's standard-cell SPICE
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) and
build/logic/tune_reg.spice. The cells are built from sg13_lv_nmos and
sg13_lv_pmos, which come from cornerMOSlv.lib (section mos_tt at tt, mos_ss at
slow, mos_ff at fast and cold). $SIGNOFF_HEADER already carries that section at
each corner, so a testbench under signoff needs only the two files. A deck run
outside signoff adds `.lib cornerMOSlv.lib mos_tt` and the kit's .spiceinit.

The check deck tests/cases/tune_reg_netlist.sp runs the netlist at tt with
20 fF on each output, and tests/test_tune_reg_netlist.py runs it under pytest.
The test fails when the netlist is missing and when any sampled output lies
more than 10% of vdd_d away from a rail. Its samples are given in the following
table.

| Sample | Time | Inputs before it | Code read |
|---|---|---|---|
| reset | 8 ns | rst_n low, no clock edge yet | 6 |
| reset_clocked | 20 ns | clock edge at 10 ns in reset, load high, d = 9 | 6 |
| loaded | 38 ns | reset released at 25 ns, edge at 30 ns, load high, d = 9 | 9 |
| held | 58 ns | edge at 50 ns, load low, d = 3 | 9 |
| reloaded | 78 ns | edge at 70 ns, load high, d = 3 | 3 |

## 4 Verification

The logic testbench (benches/logic.py) compiles rtl/tune_reg.sv with the
self-checking testbench benches/tune_reg_tb.sv in Icarus and runs it. The
testbench first asserts reset with load and d unknown and clocks the register
three times in reset with load high. It then runs 4000 clock cycles at 50 MHz
with random load, d and asynchronous reset pulses from a fixed seed, and checks
code against its own reference model one nanosecond after every edge. The
model carries its own copy of the reset code, so a changed reset value in the
RTL is caught. Any change of code away from a clock or reset edge counts as a
failure, and any unknown bit (x or z) after the first reset counts as an
unknown. The bench fails when either tool stops with an error, when a count is
missing or garbled, and when the run ends with fewer than 4000 checks or
100 resets.

The flow bench (benches/flow.py) runs the stock ORFS flow on tune_reg, reads
the worst setup and hold slack of each Liberty corner from
flow/tune_reg/corner_slack.tcl, checks them against the flow's own metrics,
and adds the router's violations to the markers of the KLayout DRC of the final
GDS. The results of both benches in the clean-clone CI run of revision b4f10df are
given in the following table.

| Figure | Limit | Result |
|---|---|---|
| logic.failures | at most 0 | 0 of 4759 checks, 260 resets |
| logic.unknown_after_reset | at most 0 | 0 |
| flow.setup_slack_ns | at least 0 ns | 15.25 ns (slow), 15.68 ns (fast) |
| flow.hold_slack_ns | at least 0 ns | 0.454 ns (slow), 0.187 ns (fast) |
| flow.violations | at most 0 | 0 (router 0, KLayout 0) |

The logic bench takes about 1 s, and the flow bench took 92 s of wall time with
two OpenROAD threads in that run.

Planted fault 4 (tests/faults/tune_reg_reset_value.patch) sets the reset value
to 7. In a patched copy the logic testbench gave 953 failures and no unknown,
and the faults check of the same CI run caught it.

## 5 Layout flow

The flow runs from flow/tune_reg/config.mk and flow/tune_reg/constraint.sdc,
with its work, logs, reports and results in the bench's own folder. The
settings that differ from the platform's defaults are listed in the following
table.

| Setting | Value | Reason |
|---|---|---|
| clock | 20 ns | 50 MHz |
| input and output delay | 4 ns | 20% of the period |
| output load | 20 fF | level-shifter inputs and their wires |
| derate | 0.95 early, 1.05 late | 5% on every cell and wire delay |
| CORNERS | slow fast | both Liberty corners are repaired and reported |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with a margin |
| die, core | 100 um by 100 um, 65 um by 65 um | the platform's power grid needs a core at least 54 um wide |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | tracks on the cells' grid |
| global routing adjustment | 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill after routing |
| KLayout deck | sg13g2_maximal, density rules off | density holds for the filled chip |

The slow Liberty corner is 1.08 V at 125 C and the fast one 1.32 V at -40 C.
The die-level density and coverage rules of the kit are left to the chip's
fill, because the unfilled block breaks all of them (doc/notes/tune_reg-drc-density.md).
