# ==============================================================================
# test_fixture.py  Deck body, log check, seeds and running-state check
# ==============================================================================

import os
import re
import time

import pytest

import fixture
from fixture import netlist, state

SINGLE = fixture.PILOT_BPF
DIFF = fixture.PILOT_BPF_DIFF


# ---- code pins ---------------------------------------------------------------

def test_code_bits_lsb_first():
    assert fixture.code_bits(6) == [0, 1, 1, 0]
    assert fixture.code_bits(9) == [1, 0, 0, 1]
    with pytest.raises(fixture.BenchError):
        fixture.code_bits(16)


def test_static_code_levels(corner):
    text = fixture.deck(corner, code=9)
    assert "Vc0    cs0   0  dc 1.2" in text
    assert "Vc1    cs1   0  dc 0" in text
    assert "Vc3    cs3   0  dc 1.2" in text


def test_register_loads_on_one_rising_edge(corner, tmp_path, monkeypatch):
    register = tmp_path / "tune_reg.spice"
    register.write_text(".subckt tune_reg\n.ends\n")
    monkeypatch.setattr(netlist, "REGISTER", register)
    monkeypatch.setattr(netlist, "STDCELLS", register)
    text = fixture.deck(corner, load=(2e-7, 9))

    # Reset released 50 ns before the edge, clock rising at 200 ns, d = 9.
    assert "Vrst   srst  0  pwl(0 0 1.5e-07 0 1.502e-07 1.2)" in text
    assert "Vclk   sclk  0  pwl(0 0 2e-07 0 2.002e-07 1.2 2.1e-07 1.2 2.102e-07 0)" in text
    assert "Vd0    sd0   0  dc 1.2" in text
    assert "Vd1    sd1   0  dc 0" in text
    assert "Vd3    sd3   0  dc 1.2" in text
    assert "Vc0" not in text


def test_register_netlist_missing(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "REGISTER", tmp_path / "absent.spice")
    with pytest.raises(fixture.BenchError):
        fixture.deck(corner, load=(2e-7, 9))


def test_missing_signoff_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fixture.BenchError):
        fixture.Corner()


# ---- log check ---------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
    "Warning: source stepping failed",
    "z1                                             -nan",
])
def test_bad_log_lines_are_caught(line):
    assert fixture.BAD_LOG.search(line)


def test_clean_log_passes():
    for line in ["Note: Simulation executed from .control section",
                 "No. of Data Rows : 161", "Doing analysis at TEMP = 27.000000"]:
        assert not fixture.BAD_LOG.search(line)


# ---- operating-point seed ----------------------------------------------------

def test_node_values_reads_print_all(tmp_path):
    table = tmp_path / "op.txt"
    table.write_text("xdut.z1 = 1.4850e+00\nvdd#branch = -3e-4\nxdut.xdac.latch0_n = 3.3\n")
    assert fixture.node_values(table) == {"xdut.z1": 1.485, "xdut.xdac.latch0_n": 3.3}


def test_node_values_garbled(tmp_path):
    table = tmp_path / "op.txt"
    table.write_text("xdut.z1 = one\n")
    with pytest.raises(fixture.BenchError):
        fixture.node_values(table)
    table.write_text("")
    with pytest.raises(fixture.BenchError):
        fixture.node_values(table)


def test_seed_goes_straight_to_the_transient_first():
    switches, step, stop, ramp = fixture.SEED_SETTINGS[0]
    assert switches == "0 0 0" and (step, stop, ramp) == ("2n", "6u", "3u")
    assert all(setting[0] == "1 1 1" for setting in fixture.SEED_SETTINGS[1:])


def test_state_is_made_once_for_runs_side_by_side(corner, monkeypatch):
    made = []

    def fake(corner, name, text):
        made.append(name)
        time.sleep(0.05)
        table = re.search(r"print all > (\S+)", text).group(1)
        (corner.folder / table).write_text("xdut.z1 = 1.5\n")
        return "Transient op finished successfully"

    monkeypatch.setattr(state, "run_permissive", fake)
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    values = fixture.each(lambda _: fixture.settled_state(corner, 6, 2e-6), range(4))
    assert values == [{"xdut.z1": 1.5}] * 4
    assert made == ["state_c6_i2_try0"]


def test_state_tries_the_next_setting(corner, monkeypatch):
    tried = []

    def fake(corner, name, text):
        tried.append(re.search(r"optran .*", text).group(0))
        if len(tried) == 2:
            table = re.search(r"print all > (\S+)", text).group(1)
            (corner.folder / table).write_text("xdut.z1 = 1.5\n")
            return "Transient op finished successfully"
        return "Error: transient op failed"

    monkeypatch.setattr(state, "run_permissive", fake)
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    assert fixture.settled_state(corner, 9, 2e-6) == {"xdut.z1": 1.5}
    assert tried == ["optran 0 0 0 2n 6u 3u", "optran 1 1 1 2n 6u 3u"]


def test_each_keeps_order_and_raises():
    assert fixture.each(lambda x: (time.sleep(0.01 * (4 - x)), x)[1], range(4)) == [0, 1, 2, 3]

    def fail(x):
        if x == 2:
            raise fixture.BenchError("run 2 failed")
        return x

    with pytest.raises(fixture.BenchError, match="run 2"):
        fixture.each(fail, range(4))


@pytest.mark.parametrize("node, bit", [
    ("xdut.xdac.sink2_b3", 3), ("xdut.xdac.latch1_p", 1),
    ("xdut.xdac.switch0", 0), ("xdut.xdac.code2_b", 2)])
def test_bit_nodes(node, bit):
    match = fixture.BIT_NODE.search(node)
    assert int(next(g for g in match.groups() if g is not None)) == bit


def test_shared_dac_nodes_are_not_bit_nodes():
    for node in ("xdut.xdac.sink1_on", "xdut.xdac.vcasc", "xdut.xdac.pbias", "xdut.z1"):
        assert not fixture.BIT_NODE.search(node)


# ---- assembly variants -------------------------------------------------------

def test_variant_renames_one_port(corner):
    path, old = fixture.variant(corner, "open", {("XU2", "bng"): "brk"}, inside="Vx a b 0\n")
    text = path.read_text()
    _, _, nets, cell = fixture.instance_nets(text, "XU2")
    assert cell == "ccta"
    assert nets[fixture.CCTA_PORTS.index("bng")] == "brk"
    assert nets[fixture.CCTA_PORTS.index("bno")] == old[("XU2", "bng")]
    assert text.rstrip().endswith(".ends")
    assert "Vx a b 0\n.ends" in text


def test_variant_keeps_the_last_port_of_ccta_in(corner):
    path, old = fixture.variant(corner, "open", {("XU3", "zr"): "brk"})
    _, _, nets, cell = fixture.instance_nets(path.read_text(), "XU3")
    assert cell == "ccta_in"
    assert len(nets) == len(fixture.CELL_PORTS["ccta_in"]) == len(fixture.CCTA_PORTS) + 1
    assert nets[fixture.CELL_PORTS["ccta_in"].index("zr")] == "brk"
    assert nets[-1] == "pd"


def test_variant_unknown_instance(corner):
    with pytest.raises(fixture.BenchError):
        fixture.variant(corner, "open", {("XU9", "bng"): "brk"})


# ---- running-state check -----------------------------------------------------

def write_state(folder, tag, assembly=SINGLE, gt=2.3, ps=3.15, supply=370e-6, drift=0.0,
                common=0.0):
    levels = {"xdut.z1": 1.485, "xdut.z2": 1.45, "xdut.z3": 1.485}
    if assembly.differential:
        levels = {"xdut.z1p": 1.49, "xdut.z1n": 1.48, "xdut.z2p": 1.46, "xdut.z2n": 1.51,
                  "xdut.z3p": 1.485 + 2 * common, "xdut.z3n": 1.485}
    outputs = dict(zip(assembly.outputs, [0.2e-6, -0.1e-6, 1.3e-6, 0.1e-6, -1.2e-6, 1.1e-6]))
    value = {**{f"v({node})": level for node, level in levels.items()},
             **{f"v({node})": gt for node in assembly.tail_nodes},
             "v(xdut.xbias.ps)": ps, "v(vdd)": 3.3, "i(vdd)": -supply, "v(xdut.vref)": 1.485,
             **{f"i(vl{out})": current for out, current in outputs.items()}}
    names = fixture.state_vectors(assembly)
    (folder / f"{tag}_op.txt").write_text(
        " ".join(["v-sweep"] + names) + "\n" + " ".join(["0"] + [f"{value[n]:g}" for n in names]) + "\n")
    rows = ["time " + " ".join(f"v({n})" for n in assembly.z_nodes)]
    for step in range(5):
        trace = [levels[node] + (drift * step / 4 if index == 0 else 0.0)
                 for index, node in enumerate(assembly.z_nodes)]
        rows.append(f"{step * 1e-7:g} " + " ".join(f"{v:g}" for v in trace))
    (folder / f"{tag}_drift.txt").write_text("\n".join(rows) + "\n")


def test_running_state_passes(corner):
    write_state(corner.folder, "ok")
    figures = fixture.check_state(corner, "ok")
    assert figures["bias_drop_v"] == pytest.approx(0.15)
    assert figures["tail_vds_min_v"] == pytest.approx(1.0)
    assert figures["hp_dc_ua"] == pytest.approx(0.2)
    assert figures["bp_dc_ua"] == pytest.approx(-0.1)
    assert figures["lp_dc_ua"] == pytest.approx(1.3)
    assert "z_common_max_mv" not in figures


@pytest.mark.parametrize("kwargs", [
    {"ps": 3.3},            # dead bias, no drop on its resistor
    {"gt": 3.1},            # tail in triode
    {"supply": 20e-6},      # nothing running
    {"drift": 0.02},        # Z node runs away from the operating point
])
def test_running_state_fails(corner, kwargs):
    write_state(corner.folder, "bad", **kwargs)
    with pytest.raises(fixture.BenchError):
        fixture.check_state(corner, "bad")


def test_running_state_missing_file(corner):
    with pytest.raises(fixture.BenchError):
        fixture.check_state(corner, "absent")
    assert os.path.isdir(corner.folder)


def test_differential_state_reads_every_pair(corner):
    write_state(corner.folder, "ok", DIFF, supply=700e-6, common=0.01)
    figures = fixture.check_state(corner, "ok", DIFF)
    assert figures["z_common_max_mv"] == pytest.approx(10.0)
    assert figures["hpp_dc_ua"] == pytest.approx(0.2)
    assert figures["lpn_dc_ua"] == pytest.approx(1.1)
    assert "bp_dc_ua" not in figures


@pytest.mark.parametrize("kwargs, problem", [
    ({"common": 0.08}, "common mode"),      # a Z pair held off vref
    ({"supply": 200e-6}, "supply current"),  # below the range of two halves
    ({"drift": 0.02}, "drift"),
])
def test_differential_state_fails(corner, kwargs, problem):
    write_state(corner.folder, "bad", DIFF, **{"supply": 700e-6, **kwargs})
    with pytest.raises(fixture.BenchError, match=problem):
        fixture.check_state(corner, "bad", DIFF)


def test_differential_state_commands_probe_vref_and_six_z_nodes():
    op, record, drift, probe, _ = fixture.state_commands("lp", DIFF)
    assert op == "op" and drift == "tran 2n 1u"
    assert record.endswith(" v(xdut.vref)")
    assert record.count("v(xdut.z") == 6 and probe.count("v(xdut.z") == 6
    assert "vref" not in " ".join(fixture.state_commands("lp"))


# ---- seeds shared between runs -----------------------------------------------

def fake_seed(made):
    def fake(corner, name, text):
        made.append((corner.folder, name))
        table = re.search(r"print all > (\S+)", text).group(1)
        (corner.folder / table).write_text("xdut.z1 = 1.5\n")
        return "Transient op finished successfully"
    return fake


def test_sample_takes_the_nominal_seed(corner, tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(state, "run_permissive", fake_seed(made))
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    assert fixture.settled_state(corner, 6, 2e-6) == {"xdut.z1": 1.5}

    # A mismatch sample of the same corner, in a run folder of its own.
    sample = tmp_path / "sample_1"
    sample.mkdir()
    header = sample / "header.spice"
    header.write_text("* tt sample 1\n.lib models.lib mos_tt_mismatch\n.option seed=7\n")
    monkeypatch.setattr(corner, "folder", sample)
    monkeypatch.setattr(corner, "header", str(header))
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    assert fixture.settled_state(corner, 6, 2e-6) == {"xdut.z1": 1.5}
    assert len(made) == 1 and made[0][0].parent == tmp_path / "seeds"
    assert (sample / "state_c6_i2.txt").exists()
    shared_header = (made[0][0] / "header.spice").read_text()
    assert "mismatch" not in shared_header and "seed" not in shared_header


def test_other_cells_make_their_own_seed(corner, monkeypatch):
    made = []
    monkeypatch.setattr(state, "run_permissive", fake_seed(made))
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    fixture.settled_state(corner, 6, 2e-6)
    (corner.folder / "state_c6_i2.txt").unlink()
    with open(corner.netlist, "a") as cells:
        cells.write("R1 a b 1k\n")
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    fixture.settled_state(corner, 6, 2e-6)
    assert len({folder for folder, _ in made}) == 2


def test_failed_seed_is_not_tried_again(corner, monkeypatch):
    tried = []

    def fail(corner, name, text):
        tried.append(name)
        return "Error: transient op failed"

    monkeypatch.setattr(state, "run_permissive", fail)
    monkeypatch.setattr(state, "STATE_LOCKS", {})
    with pytest.raises(fixture.BenchError):
        fixture.settled_state(corner, 6, 2e-6)
    count = len(tried)
    assert count == len(fixture.SEED_SETTINGS)
    with pytest.raises(fixture.BenchError, match="shared seed"):
        fixture.settled_state(corner, 6, 2e-6)
    assert len(tried) == count
