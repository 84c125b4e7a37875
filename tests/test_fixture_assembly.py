# ==============================================================================
# test_fixture_assembly.py  Assembly descriptions, differential reading, signs
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import fixture
from benches import stab
from measure.loop import phase_margin_deg, tian_loop_gain
from measure.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"

SINGLE = fixture.PILOT_BPF
DIFF = fixture.PILOT_BPF_DIFF


def subckt_ports(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".subckt"):
            fields = line.split()[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                fields += follow[1:].split()
            return tuple(fields)
    raise AssertionError("no .subckt line")


# ---- descriptions ------------------------------------------------------------

@pytest.mark.parametrize("assembly", [SINGLE, DIFF], ids=["single", "diff"])
def test_port_line_is_that_of_the_file(assembly):
    assert subckt_ports(assembly.text()) == assembly.ports
    assert set(assembly.inputs) <= set(assembly.ports)
    assert set(assembly.outputs) <= set(assembly.ports)


@pytest.mark.parametrize("assembly", [SINGLE, DIFF], ids=["single", "diff"])
def test_every_instance_fills_its_cell_port_list(assembly):
    for instance in assembly.instances:
        ports, cell = fixture.port_nets(assembly, instance)
        assert list(ports) == list(assembly.cells[cell])


@pytest.mark.parametrize("assembly", [SINGLE, DIFF], ids=["single", "diff"])
def test_every_loop_breaks_a_port_pair_joined_by_one_net(assembly):
    for name, loop in assembly.loops.items():
        ports, _ = fixture.port_nets(assembly, loop.instance)
        for port, driver in loop.breaks:
            assert ports[port] == ports[driver], name


def test_differential_loops():
    loops = DIFF.loops
    assert len(loops) == 3 * 7 + 1
    assert loops["u2_cm"] == fixture.Loop("XU2", (("cmg", "cmo"),))
    assert loops["u1_bn_n"] == fixture.Loop("XU1", (("bngn", "bnon"),))
    assert loops["u3_z"].breaks == (("zrp", "zp"), ("zrn", "zn"))
    assert DIFF.pair_loop in loops and SINGLE.pair_loop in SINGLE.loops


def test_single_loops_keep_their_names():
    assert list(SINGLE.loops) == ["u3_x", "u1_x", "u2_x", "u3_bp", "u1_bp", "u2_bp",
                                  "u3_bn", "u1_bn", "u2_bn", "u3_z"]


def test_assembly_from_the_command_arguments():
    assert fixture.named([]) is SINGLE
    assert fixture.named(["pilot_bpf_diff"]) is DIFF
    with pytest.raises(fixture.BenchError, match="unknown assembly"):
        fixture.named(["pilot_bpf_se"])


def test_top_names_of_nets():
    assert DIFF.top("iinp") == "iinp"
    assert DIFF.top("vss") == "0"
    assert DIFF.top("brkp") == "xdut.brkp"
    assert SINGLE.top("iin") == "iin"


# ---- differential reading ----------------------------------------------------

def test_meters_and_pins():
    assert SINGLE.meters("bp") == ["i(vlbp)"]
    assert DIFF.meters("lp") == ["i(vllpp)", "i(vllpn)"]
    assert DIFF.pins("hp") == ("hpp", "hpn")
    assert DIFF.z_pairs() == (("xdut.z1p", "xdut.z1n"), ("xdut.z2p", "xdut.z2n"),
                              ("xdut.z3p", "xdut.z3n"))
    assert SINGLE.z_pairs() == ()


def test_differential_signal_is_p_less_n():
    data = {"i(vlbpp)": np.array([0.6 + 0.1j]), "i(vlbpn)": np.array([-0.4 - 0.1j]),
            "i(vlbp)": np.array([0.3])}
    assert DIFF.signal(data, "bp")[0] == pytest.approx(1.0 + 0.2j)
    assert SINGLE.signal(data, "bp")[0] == pytest.approx(0.3)


# ---- deck text ---------------------------------------------------------------

def test_differential_photodiodes_split_the_input_in_anti_phase(corner):
    text = fixture.deck(corner, assembly=DIFF, iac=2e-6)
    assert "Ipdp   vdd   iinp  dc 2e-06 ac 1e-06\n" in text
    assert "Ipdn   vdd   iinn  dc 2e-06 ac 1e-06 180\n" in text
    assert "Cpdn   vdd   iinn  2p\n" in text and "Rpdp   vdd   iinp  100meg\n" in text
    assert "Ipd    " not in text


def test_differential_tone_is_split(corner):
    text = fixture.deck(corner, assembly=DIFF, idc=3e-6, tone=(2e-6, 2e6))
    assert "Ipdp   vdd   iinp  dc 3e-06 sin(3e-06 1e-06 2e+06)\n" in text
    assert "Ipdn   vdd   iinn  dc 3e-06 sin(3e-06 -1e-06 2e+06)\n" in text


def test_differential_input_at_dc_only(corner):
    text = fixture.deck(corner, assembly=DIFF, iac=0)
    assert "Ipdn   vdd   iinn  dc 2e-06 ac 0\n" in text


def test_differential_dut_and_loads(corner):
    text = fixture.deck(corner, assembly=DIFF)
    assert ("Xdut   vdd 0 vddd iinp iinn hpp hpn bpp bpn lpp lpn code0 code1 code2 code3 en"
            "  pilot_bpf_diff\n") in text
    for pin in DIFF.outputs:
        assert f"Rl{pin}  {pin}  l{pin}  1k\n" in text
        assert f"Vl{pin}  l{pin}  0  1.5\n" in text
    assert f".include {DIFF.path}\n" in text


def test_single_deck_is_unchanged(corner):
    text = fixture.deck(corner)
    assert "Ipd    vdd   iin  dc 2e-06 ac 1\n" in text
    assert "Xdut   vdd 0 vddd iin hp bp lp code0 code1 code2 code3 en  pilot_bpf\n" in text
    assert text.count("Vlhp  lhp  0  1.5") == 1


def test_variant_path_replaces_the_assembly(corner):
    text = fixture.deck(corner, assembly=DIFF, path="open.spice")
    assert ".include open.spice\n" in text and str(DIFF.path) not in text


# ---- variants ----------------------------------------------------------------

def test_differential_variant_opens_a_pair(corner):
    path, old = fixture.variant(corner, "open", {("XU3", "zrp"): "brkp", ("XU3", "zrn"): "brkn"},
                                assembly=DIFF)
    _, _, nets, cell = fixture.instance_nets(path.read_text(), "XU3")
    ports = dict(zip(fixture.CELL_PORTS[cell], nets))
    assert cell == "fdccta_in" and nets[-1] == "pd"
    assert (ports["zrp"], ports["zrn"]) == ("brkp", "brkn")
    assert old == {("XU3", "zrp"): "z3p", ("XU3", "zrn"): "z3n"}


def test_variant_refuses_a_port_of_the_other_cell(corner):
    with pytest.raises(fixture.BenchError, match="no port zr"):
        fixture.variant(corner, "open", {("XU3", "zr"): "brk"}, assembly=DIFF)


def test_differential_ammeters(corner):
    path, meters = fixture.ammeter_variant(corner, "ammeters", DIFF)
    text = path.read_text()
    assert "Vam_x3n iinn am_x3n 0\n" in text
    assert "Vam_u2p am_u2p iinp 0\n" in text
    assert meters["u1n"] == "i(v.xdut.vam_u1n)"
    assert set(DIFF.lag_groups["u3"]) <= set(meters)


def test_differential_probe_is_driven_in_anti_phase():
    text = stab.probe_lines(["z3p", "z3n"], ["brkp", "brkn"])
    assert "Vprobep z3p brkp dc 0 ac 1\n" in text
    assert "Vproben z3n brkn dc 0 ac 1 180\n" in text
    assert "Iproben 0 brkn dc 0 ac 0 180\n" in text
    assert stab.probe_lines(["x1"], ["brk"]) == ("* Tian probe\nVprobe x1 brk dc 0 ac 1\n"
                                                 "Iprobe 0 brk dc 0 ac 0\n")


def test_differential_probe_reads_the_half_circuit(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    names = ["frequency", "v(bp)", "v(bn)", "i(vprobep)", "i(vproben)"]
    deck = ((CASES / "loop_vccs_rc_diff.sp").read_text()
            + stab.probe_lines(["ap", "an"], ["bp", "bn"])
            + fixture.control("ac dec 20 1k 10g", "wrdata run1.txt " + " ".join(names[1:]),
                              "alter @vprobep[acmag] = 0", "alter @vproben[acmag] = 0",
                              "alter @iprobep[acmag] = 1", "alter @iproben[acmag] = 1",
                              "ac dec 20 1k 10g", "wrdata run2.txt " + " ".join(names[1:])))
    (tmp_path / "diff.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "diff.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    first = read_wrdata(tmp_path / "run1.txt", names)
    second = read_wrdata(tmp_path / "run2.txt", names)
    voltages, currents = ["v(bp)", "v(bn)"], ["i(vprobep)", "i(vproben)"]
    measured = tian_loop_gain(stab.half(first, voltages), stab.half(first, currents),
                              stab.half(second, voltages), stab.half(second, currents))

    # The loop of loop_vccs_rc.sp with rq in parallel with rx/2.
    s = 2j * math.pi * first["frequency"]
    y_q = 1 / 1e6 + 1 / 0.5e6 + s * 1e-12
    y_series = 1 / 10e3 + s * 0.5e-12
    y_n = 1 / 100e3 + s * 3e-12
    expected = 1e-3 * y_series / (y_q * y_n + y_q * y_series + y_n * y_series)
    assert np.max(np.abs(np.abs(measured / expected) - 1)) < 0.01
    assert np.max(np.abs(np.angle(measured / expected, deg=True))) < 1.0
    freq = first["frequency"]
    assert phase_margin_deg(freq, measured) == pytest.approx(phase_margin_deg(freq, expected), abs=0.1)


# ---- signs and rejection -----------------------------------------------------

def biquad(frequency, f0=2e6, q=1.0, sign=(1, -1, -1)):
    s = 1j * frequency / f0
    denominator = s * s + s / q + 1
    return [value * direction for value, direction in
            zip((s / q / denominator, 1 / denominator, s * s / denominator), sign)]


FREQUENCY = np.logspace(0, 8, 321)


def test_signs_of_a_correct_biquad():
    bp, lp, hp = biquad(FREQUENCY)
    fixture.check_signs("ok", FREQUENCY, bp, lp, hp, 2e6)


@pytest.mark.parametrize("sign, wrong", [((-1, -1, -1), "bp"), ((1, 1, -1), "lp"),
                                         ((1, -1, 1), "hp")])
def test_a_wrong_sign_fails(sign, wrong):
    bp, lp, hp = biquad(FREQUENCY, sign=sign)
    with pytest.raises(fixture.BenchError, match=f"wrong sign of {wrong}"):
        fixture.check_signs("bad", FREQUENCY, bp, lp, hp, 2e6)


def test_rejection_of_the_common_mode():
    assert fixture.rejection_db("ok", 1.0 + 0.1j, 0.01) == pytest.approx(40.04, abs=0.01)
    with pytest.raises(fixture.BenchError, match="common-mode"):
        fixture.rejection_db("bad", 1.0, 0.5)


def test_rejection_run_reads_both_points(corner):
    for tag, values in (("dm", (1.1e-6, -0.9e-6)), ("cm", (1.0e-8, -0.5e-8))):
        corner.folder.joinpath(f"lp_{tag}.txt").write_text(
            "frequency i(vlbpp) i(vlbpp) i(vlbpn) i(vlbpn)\n"
            f"2e6 {values[0]:g} 0 {values[1]:g} 0\n")
    differential, common, rejection = fixture.read_rejection(corner, "lp", DIFF)
    assert differential == pytest.approx(1.0)
    assert common == pytest.approx(0.015)
    assert rejection == pytest.approx(36.48, abs=0.01)
    commands = fixture.rejection_commands("lp", DIFF)
    assert "alter @ipdn[acphase] = 180" in commands and "alter @ipdn[acphase] = 0" in commands
