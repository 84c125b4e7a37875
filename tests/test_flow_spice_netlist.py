# ==============================================================================
# test_flow_spice_netlist.py  Tests of the tune_reg SPICE netlist writer
# ==============================================================================

import copy
import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "flow" / "tune_reg" / "spice_netlist.py"
SPEC = importlib.util.spec_from_file_location("spice_netlist", PATH)
spice_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spice_netlist)

LIBRARY = """\
* Cell name: sg13g2_dfrbpq_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_mux2_1 X A0 A1
+ S VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
"""

# Bits 2 to 12 are the ports. Bit 0 of the code is a register with a load
# mux, the other code bits are plain registers.
DESIGN = {"modules": {"tune_reg": {
    "ports": {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "load": {"direction": "input", "bits": [4]},
        "d": {"direction": "input", "bits": [5, 6, 7, 8]},
        "code": {"direction": "output", "bits": [9, 10, 11, 12]},
    },
    "cells": {
        "mux": {"type": "sg13g2_mux2_1",
                "port_directions": {"A0": "input", "A1": "input", "S": "input", "X": "output"},
                "connections": {"A0": [9], "A1": [5], "S": [4], "X": [20]}},
        "reg0": {"type": "sg13g2_dfrbpq_1",
                 "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                 "connections": {"CLK": [2], "D": [20], "RESET_B": [3], "Q": [9]}},
        **{f"reg{bit}": {"type": "sg13g2_dfrbp_1",
                         "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input",
                                             "Q": "output", "Q_N": "output"},
                         "connections": {"CLK": [2], "D": [5 + bit], "RESET_B": [3], "Q": [9 + bit]}}
           for bit in (1, 2, 3)},
    },
}}}


def write(design=DESIGN):
    return spice_netlist.convert(design, spice_netlist.cell_pins(LIBRARY))


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_library_pin_order_with_continuation():
    pins = spice_netlist.cell_pins(LIBRARY)
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]


def test_known_answer():
    text = write()
    assert ".subckt tune_reg vdd_d vss clk rst_n load d0 d1 d2 d3 code0 code1 code2 code3" in text
    rows = instance_lines(text)
    assert rows[0] == ["X0_mux2_1", "n20", "code0", "d0", "load", "vdd_d", "vss", "sg13g2_mux2_1"]
    assert rows[1] == ["X1_dfrbpq_1", "code0", "clk", "n20", "rst_n", "vdd_d", "vss",
                       "sg13g2_dfrbpq_1"]
    assert rows[3] == ["X3_dfrbp_1", "code2", "nc_x3_dfrbp_1_q_n", "clk", "d2", "rst_n",
                       "vdd_d", "vss", "sg13g2_dfrbp_1"]
    assert text.rstrip().endswith(".ends")


def test_supplies_never_swapped():
    for row in instance_lines(write()):
        assert row[-3:-1] == ["vdd_d", "vss"]


def broken(edit):
    design = copy.deepcopy(DESIGN)
    edit(design["modules"]["tune_reg"])
    return design


@pytest.mark.parametrize("edit", [
    lambda m: m["cells"]["mux"]["connections"].pop("S"),
    lambda m: m["cells"]["mux"]["connections"].update(S=["1"]),
    lambda m: m["cells"]["mux"].update(type="sg13g2_mux4_1"),
    lambda m: m["cells"]["mux"]["connections"].update(B=[4]),
    lambda m: m["cells"].pop("reg3"),
    lambda m: m["ports"]["code"].update(bits=[9, 10, 11]),
    lambda m: m["ports"]["code"].update(bits=[9, 10, 11, "0"]),
    lambda m: m["ports"]["code"].update(bits=[9, 10, 10, 12]),
    lambda m: m["ports"].pop("load"),
    lambda m: m.update(cells={}),
])
def test_broken_netlist_fails(edit):
    with pytest.raises(spice_netlist.NetlistError):
        write(broken(edit))


def test_missing_top_module():
    with pytest.raises(spice_netlist.NetlistError):
        write({"modules": {}})


def test_library_without_subcircuits():
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.cell_pins("* no cells\n")
