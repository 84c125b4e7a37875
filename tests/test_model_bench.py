# ==============================================================================
# test_model_bench.py  Tests of the model testbench figures and wiring
# ==============================================================================

import pytest

import fixture
from benches import model


# ---- worst figures -----------------------------------------------------------

def test_worst_floor_is_the_highest_in_both_orders():
    assert model.worst_floor({0: -84.1, 6: -86.0, 15: -88.2}) == (0, -84.1)
    assert model.worst_floor({15: -84.1, 6: -86.0, 0: -88.2}) == (15, -84.1)


def test_worst_floor_needs_floors():
    with pytest.raises(fixture.BenchError):
        model.worst_floor({})


def test_floor_error_is_the_worse_magnitude_in_both_orders():
    error, errors = model.floor_error({100.0: -85.0, 1.0: -110.0}, {100.0: -85.4, 1.0: -111.5})
    assert error == pytest.approx(1.5)
    assert errors[100.0] == pytest.approx(0.4)
    error, _ = model.floor_error({100.0: -86.5, 1.0: -110.2}, {100.0: -85.0, 1.0: -110.0})
    assert error == pytest.approx(1.5)


def test_floor_error_is_never_negative():
    error, _ = model.floor_error({100.0: -80.0, 1.0: -100.0}, {100.0: -85.0, 1.0: -110.0})
    assert error == pytest.approx(10.0)


def test_floor_error_refuses_unmatched_frequencies():
    with pytest.raises(fixture.BenchError):
        model.floor_error({100.0: -85.0}, {100.0: -85.0, 1.0: -110.0})


def test_floor_error_refuses_nan():
    with pytest.raises(fixture.BenchError, match="not finite"):
        model.floor_error({100.0: float("nan"), 1.0: -110.0}, {100.0: -85.0, 1.0: -110.0})


# ---- model assembly ----------------------------------------------------------

def test_model_assembly_wires_each_instance_as_the_assembly(corner):
    params = {instance: {"r_z": 1e10} for instance in ("XU3", "XU1", "XU2")}
    figures = {instance: {"i_unit": 1e-6, "n_zero": 9.0} for instance in params}
    text = model.model_assembly(corner, params, figures, 3).read_text()
    lines = [line.split() for line in text.splitlines()]
    devices = {fields[0]: fields[1:] for fields in lines if fields and fields[0].startswith("N")}
    assert devices["NU2"] == "vdd vss vref x2 z2 z2 iin lp vss itail2 vref ccta_u2".split()
    assert devices["NU3"] == "vdd vss vref iin z3 z3 x1 hp z3 itail3 vref ccta_u3".split()
    assert devices["NU1"] == "vdd vss vref x1 z1 z1 x2 bp iin itail1 vref ccta_u1".split()
    assert not any(fields and fields[0] in ("XU1", "XU2", "XU3") for fields in lines)
    assert any(fields[:1] == ["Xdac"] for fields in lines)
    assert ".model ccta_u2 ccta_va" in text
    assert "+ r_z=1e+10" in text
    assert "+ i_tail=1.2e-05" in text


def test_tail_check_catches_a_wrong_level_shifter():
    figures = {"XU2": {"i_unit": 1e-6, "n_zero": 9.0}}
    model.check_tails({"XU2": 15.1e-6}, figures, 6)
    with pytest.raises(fixture.BenchError, match="units off"):
        model.check_tails({"XU2": 16.0e-6}, figures, 6)
    with pytest.raises(fixture.BenchError, match="units off"):
        model.check_tails({"XU2": float("nan")}, figures, 6)


# ---- distortion record -------------------------------------------------------

def test_tone_grid_never_reverses_the_photocurrent():
    from benches import model_thd

    pairs = model_thd.grid()
    assert all(peak <= dc for dc, peak in pairs)
    assert (2.0, 2.0) in pairs and (3.0, 3.0) in pairs
    assert (1.0, 2.0) not in pairs and not any(peak == 4.0 for _, peak in pairs)
    assert len(pairs) == 9
