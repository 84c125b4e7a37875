# ==============================================================================
# test_model_extract.py  Tests of the CCTA model extraction arithmetic
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import fixture
from measure.errors import MeasureError
from model import extract

CASES = Path(__file__).parent / "cases"


# ---- two operating points ----------------------------------------------------

def test_r_z_and_g_m_from_two_points():
    r_z, gm, level, vref = 12e9, 40e-6, 1.56, 1.50
    volts = (level - 0.01, level + 0.01)
    into_z = [v / r_z - 3e-9 for v in volts]
    op1 = [gm * (v - vref) + 0.2e-6 for v in volts]
    assert extract.resistance("R_Z", volts[0], into_z[0], volts[1], into_z[1]) == pytest.approx(r_z, rel=1e-9)
    assert extract.slope("g_m", volts[0], op1[0], volts[1], op1[1]) == pytest.approx(gm, rel=1e-12)
    # the order of the points does not matter
    assert extract.resistance("R_Z", volts[1], into_z[1], volts[0], into_z[0]) == pytest.approx(r_z, rel=1e-9)


def test_falling_port_current_is_refused():
    with pytest.raises(MeasureError, match="not positive"):
        extract.resistance("R_Z", 1.0, 2e-12, 1.02, 1e-12)


def test_points_at_one_voltage_are_refused():
    with pytest.raises(MeasureError, match="both points"):
        extract.slope("g_m", 1.5, 1e-6, 1.5, 2e-6)


def test_nan_point_is_refused():
    with pytest.raises(MeasureError, match="not finite"):
        extract.slope("g_m", 1.5, float("nan"), 1.51, 2e-6)


# ---- pair law ----------------------------------------------------------------

def test_pair_law_small_signal_and_limits():
    gm, tail = 40e-6, 15e-6
    assert extract.pair_current(1e-6, gm, tail) == pytest.approx(gm * 1e-6, rel=1e-9)
    assert extract.pair_current(-1e-6, gm, tail) == pytest.approx(-gm * 1e-6, rel=1e-9)
    v_lim = math.sqrt(2) * tail / gm
    assert extract.pair_current(v_lim, gm, tail) == pytest.approx(tail, rel=1e-12)
    assert extract.pair_current(2 * v_lim, gm, tail) == tail
    assert extract.pair_current(-2 * v_lim, gm, tail) == -tail


def test_pair_law_third_harmonic_coefficient():
    # HD3 of (V_d/V_ov)^2/32 needs i = g V (1 - (V/V_ov)^2/8 + ...), V_ov = I/g
    gm, tail, v = 40e-6, 15e-6, 1e-3
    v_ov = tail / gm
    assert extract.pair_current(v, gm, tail) == pytest.approx(gm * v * (1 - (v / v_ov) ** 2 / 8), rel=1e-9)


def test_balance_gm_recovers_the_law():
    gm, tail = 38e-6, 14.8e-6
    low, high = -0.066, -0.046
    secant = (extract.pair_current(high, gm, tail) - extract.pair_current(low, gm, tail)) / (high - low)
    assert secant < gm
    assert extract.balance_gm(secant, low, high, tail) == pytest.approx(gm, rel=1e-9)


def test_balance_gm_refuses_a_negative_g_m():
    with pytest.raises(MeasureError):
        extract.balance_gm(-40e-6, -0.01, 0.01, 15e-6)


# ---- g_m against the tail ----------------------------------------------------

def test_tail_line():
    tails = {code: 0.987e-6 * (9 + code) for code in (0, 6, 15)}
    assert extract.tail_line(tails, 6) == pytest.approx((0.987e-6, 9.0), rel=1e-9)


def test_tail_line_catches_a_code_off_the_line():
    tails = {0: 9e-6, 6: 15.5e-6, 15: 24e-6}
    with pytest.raises(MeasureError, match="units off"):
        extract.tail_line(tails, 6)
    with pytest.raises(MeasureError, match="falls"):
        extract.tail_line({0: 24e-6, 6: 15e-6, 15: 9e-6}, 6)


def test_gm_law_exponent():
    tails = {code: 0.987e-6 * (9 + code) for code in (0, 6, 15)}
    gms = {code: 40e-6 * (tails[code] / tails[6]) ** 0.59 for code in tails}
    gm_ref, i_ref, exponent = extract.gm_law(tails, gms, 6)
    assert (gm_ref, i_ref) == (gms[6], tails[6])
    assert exponent == pytest.approx(0.59, rel=1e-9)


def test_gm_law_refuses_a_falling_g_m():
    tails = {0: 9e-6, 6: 15e-6, 15: 24e-6}
    gms = {0: 50e-6, 6: 40e-6, 15: 30e-6}
    with pytest.raises(MeasureError, match="exponent"):
        extract.gm_law(tails, gms, 6)


def test_gm_law_needs_the_reference_code():
    with pytest.raises(MeasureError, match="reference code"):
        extract.gm_law({0: 9e-6, 15: 24e-6}, {0: 30e-6, 15: 50e-6}, 6)


# ---- pole and zero -----------------------------------------------------------

def ratio(freq, tau_z, tau_p):
    s = 2j * np.pi * np.asarray(freq)
    return (1 + s * tau_z) / (1 + s * tau_p)


@pytest.mark.parametrize("tau_z, tau_p", [
    (1.0e-9, 3.0e-9),     # net lag
    (4.0e-9, 1.5e-9),     # net lead
    (-0.5e-9, 1.0e-9),    # right-half-plane zero
])
def test_pole_and_zero_from_synthetic_transfer(tau_z, tau_p):
    freq = extract.COPY_HZ
    fitted = extract.pole_zero(freq, ratio(freq, tau_z, tau_p))
    assert fitted == pytest.approx((tau_z, tau_p), rel=1e-6)


def test_pole_and_zero_from_one_frequency():
    assert extract.pole_zero([2e6], ratio([2e6], 2e-9, 5e-9)) == pytest.approx((2e-9, 5e-9), rel=1e-6)


def test_right_half_plane_pole_is_refused():
    with pytest.raises(MeasureError, match="right half plane"):
        extract.pole_zero(extract.COPY_HZ, ratio(extract.COPY_HZ, 1e-9, -2e-9))


def test_pole_and_zero_refuse_nan():
    values = ratio(extract.COPY_HZ, 1e-9, 2e-9)
    values[1] = complex("nan")
    with pytest.raises(MeasureError, match="non-finite"):
        extract.pole_zero(extract.COPY_HZ, values)


# ---- node capacitance --------------------------------------------------------

def test_capacitance_from_admittance():
    freq, cap = 2e6, 3.4e-12
    assert extract.capacitance(freq, 1e-10 + 2j * math.pi * freq * cap) == pytest.approx(cap, rel=1e-12)
    with pytest.raises(MeasureError, match="negative"):
        extract.capacitance(freq, 1e-10 - 2j * math.pi * freq * cap)


# ---- tables ------------------------------------------------------------------

NAMES = ["i(vam_z)", "v(dut_z)"]


def spoiled(tmp_path, change):
    lines = (CASES / "model_block_point.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "point.txt"
    path.write_text("".join(change(lines)))
    return path


def test_read_point():
    point = extract.read_point(CASES / "model_block_point.txt", NAMES)
    assert point == {"i(vam_z)": pytest.approx(-1.234e-10), "v(dut_z)": pytest.approx(1.5612)}


def test_read_point_missing_file(tmp_path):
    with pytest.raises(fixture.BenchError, match="no such file"):
        extract.read_point(tmp_path / "absent.txt", NAMES)


def test_read_point_unreadable_line(tmp_path):
    path = spoiled(tmp_path, lambda lines: [lines[0], lines[1].replace("e", "x", 1)])
    with pytest.raises(fixture.BenchError, match="non-numeric"):
        extract.read_point(path, NAMES)


def test_read_point_nan(tmp_path):
    path = spoiled(tmp_path, lambda lines: [lines[0], lines[1].replace("1.56120000e+00", "nan")])
    with pytest.raises(fixture.BenchError, match="non-finite"):
        extract.read_point(path, NAMES)


def test_read_point_missing_vector():
    with pytest.raises(fixture.BenchError, match="no column"):
        extract.read_point(CASES / "model_block_point.txt", NAMES + ["i(vam_op1)"])


def test_read_steps():
    rows = extract.read_steps(CASES / "model_block_steps.txt", NAMES, "v-sweep", (1.5512, 1.5612, 1.5712))
    assert [row["v(dut_z)"] for row in rows] == pytest.approx([1.5512, 1.5612, 1.5712])
    assert extract.resistance("R_Z", rows[0]["v(dut_z)"], rows[0]["i(vam_z)"],
                              rows[2]["v(dut_z)"], rows[2]["i(vam_z)"]) == pytest.approx(10e9)


def test_read_steps_refuses_a_sweep_that_was_not_run():
    with pytest.raises(fixture.BenchError, match="sweep at"):
        extract.read_steps(CASES / "model_block_steps.txt", NAMES, "v-sweep", (1.5, 1.51, 1.52))


def test_read_steps_refuses_a_short_sweep(tmp_path):
    lines = (CASES / "model_block_steps.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "steps.txt"
    path.write_text("".join(lines[:3]))
    with pytest.raises(fixture.BenchError, match="sweep at"):
        extract.read_steps(path, NAMES, "v-sweep", (1.5512, 1.5612, 1.5712))


# ---- assembly wiring ---------------------------------------------------------

def test_instance_ports_of_the_assembly():
    text = fixture.PILOT_BPF.text()
    ports, cell = extract.instance_ports(text, "XU3")
    assert cell == "ccta_in"
    assert ports["pd"] == "pd" and ports["x"] == "iin"
    ports, cell = extract.instance_ports(text, "XU1")
    assert cell == "ccta" and "pd" not in ports


def test_instance_ports_refuses_a_short_line():
    text = "XU3 vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp bpo bpg bno bng ccta_in\n"
    with pytest.raises(fixture.BenchError, match="20 nets for 21 ports"):
        extract.instance_ports(text, "XU3")


# ---- whole fit on a synthetic cell -------------------------------------------

# A cell that obeys the model's own equations, wired as U3 (on1 on the Z net),
# so every sign convention of the fit is checked at once.
TRUE = {
    "r_x": 300.0, "c_x": 60e-15, "s_z": -1.0, "k_z": 0.997, "tau_z": 3e-9, "tau_p": 1.2e-9,
    "i_z0": 4.25e-6, "r_z": 2.5e9, "c_z": 0.11e-12, "gm_ref": 36e-6, "i_ref": 0.987e-6 * 15,
    "gm_exp": 0.59, "tau_gp": 3.5e-9, "tau_gz": 0.4e-9, "k_op2": 1.01, "k_on1": 0.985,
    "i_op1_0": 20e-9, "i_op2_0": -15e-9, "i_on1_0": 5e-9, "r_op1": 30e6, "r_op2": 25e6,
    "r_on1": 8e6, "c_op1": 40e-15, "c_op2": 45e-15, "c_on1": 20e-15, "c_y": 9e-15,
}
PORTS = dict(zip(fixture.CCTA_PORTS, "vdd vss vref iin iin z3 z3 x1 hp z3 itail3 vref vbn vcn vbp "
                                 "vcp b3p b3p b3n b3n".split()))
WIRING = {"ports": PORTS, "shared": ["on1"], "x_net": "iin", "z_source": "vh_z3"}
LEVEL = {"z3": 1.52, "x1": 1.49, "hp": 1.5, "vref": 1.485}
I_X0, V_SG, R_X_DC = 4.4e-6, 1.02, 2.0


def synthetic_point(true, code, v_z, i_x, steps):
    tail = 0.987e-6 * (9 + code)
    gm = true["gm_ref"] * (tail / true["i_ref"]) ** true["gm_exp"]
    law = extract.pair_current(v_z - LEVEL["vref"], gm, tail)
    v_port = {"z": v_z, "op1": LEVEL["x1"], "op2": LEVEL["hp"], "on1": v_z,
              "y": LEVEL["vref"], "x": LEVEL["vref"] + R_X_DC * i_x}
    for port, step in steps.items():
        v_port[port] -= step
    into = {
        "z": -(true["s_z"] * true["k_z"] * i_x + true["i_z0"]) + v_port["z"] / true["r_z"],
        "op1": -(law + true["i_op1_0"]) + v_port["op1"] / true["r_op1"],
        "op2": -(true["k_op2"] * law + true["i_op2_0"]) + v_port["op2"] / true["r_op2"],
        "on1": true["k_on1"] * law - true["i_on1_0"] + v_port["on1"] / true["r_on1"],
        "y": 0.0, "x": i_x, "itail": -tail,
    }
    point = {f"i(vam_{port})": value for port, value in into.items()}
    point.update({f"v(dut_{port})": value for port, value in v_port.items()})
    point.update({"v(dut_itail)": 3.3 - V_SG, "v(z3)": v_z, "v(vref)": LEVEL["vref"],
                  "v(vdd)": 3.3, "i(vh_z3)": -(into["z"] + into["on1"])})
    return point


def synthetic_block(true):
    points, z = {}, LEVEL["z3"]
    for code in extract.CODES:
        points[f"c{code}_zhigh"] = synthetic_point(true, code, z + 0.01, I_X0, {})
        points[f"c{code}_zlow"] = synthetic_point(true, code, z - 0.01, I_X0, {})
        points[f"c{code}_mid"] = synthetic_point(true, code, z, I_X0, {})
    points["xhigh"] = synthetic_point(true, 6, z, I_X0 + 0.2e-6, {})
    points["xlow"] = synthetic_point(true, 6, z, I_X0 - 0.2e-6, {})
    for port in ("y",) + extract.OUTPUTS:
        points[f"{port}_plus"] = synthetic_point(true, 6, z, I_X0, {port: 0.01})
        points[f"{port}_minus"] = synthetic_point(true, 6, z, I_X0, {port: -0.01})

    def admittance(freq, r, c):
        return 1 / r + 2j * np.pi * np.asarray(freq) * c

    freq = np.array(extract.COPY_HZ)
    y_x = admittance(freq, true["r_x"], true["c_x"])
    copy = true["s_z"] * true["k_z"] * ratio(freq, true["tau_z"], true["tau_p"]) / (true["r_x"] * y_x)
    high = np.array([extract.X_NODE_HZ])
    node = np.array([extract.NODE_HZ])
    secant = (points["c6_zhigh"]["i(vam_op1)"] - points["c6_zlow"]["i(vam_op1)"]) / -0.02
    on1 = np.full(freq.size, 0.4e-6 + 3e-7j)
    sweeps = {
        "x": {"frequency": freq, "v(iin)": 1 / y_x, "i(vam_z)": -copy},
        "xhf": {"frequency": high, "v(iin)": 1 / admittance(high, true["r_x"], true["c_x"])},
        "z": {"frequency": freq, "v(z3)": np.ones(freq.size, dtype=complex), "i(vam_on1)": on1,
              "i(vh_z3)": -(admittance(freq, true["r_z"], true["c_z"]) + on1),
              "i(vam_op1)": -secant * ratio(freq, true["tau_gz"], true["tau_gp"])},
    }
    for port, r in (("y", 1e15), ("op1", true["r_op1"]), ("op2", true["r_op2"]), ("on1", true["r_on1"])):
        sweeps[port] = {"frequency": node, f"v(dut_{port})": np.array([-1.0 + 0j]),
                        f"i(vam_{port})": -admittance(node, r, true[f"c_{port}"])}
    return points, sweeps


def test_fit_recovers_a_synthetic_cell():
    params, figures = extract.fit_instance(*synthetic_block(TRUE), WIRING)
    for name, value in TRUE.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-18), name
    assert params["r_y"] == extract.R_Y_MAX
    assert params["v_tail"] == pytest.approx(V_SG - TRUE["i_ref"] * extract.R_TAIL)
    assert params["i_tail"] == pytest.approx(TRUE["i_ref"], rel=1e-9)
    assert figures["n_zero"] == pytest.approx(9.0, rel=1e-9)
    assert figures["rx_dc"] == pytest.approx(R_X_DC, rel=1e-6)
    assert figures["gm_rz"] == pytest.approx(figures["gm"] * figures["rz"])


def test_fit_reads_the_copy_sign():
    flipped = {**TRUE, "s_z": 1.0}
    params, _ = extract.fit_instance(*synthetic_block(flipped), WIRING)
    assert params["s_z"] == 1.0
    assert params["k_z"] == pytest.approx(TRUE["k_z"], rel=1e-6)
    assert params["i_z0"] == pytest.approx(TRUE["i_z0"], rel=1e-6)
