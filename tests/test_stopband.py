# ==============================================================================
# test_stopband.py  Tests of the stop-band predictor
# ==============================================================================

import math

import pytest

from measure.errors import MeasureError
from model.stopband import floors

US = 1e-6


def db(ratio):
    return 20 * math.log10(ratio)


def check(result, bp, hp, lp_dc, hp_hf):
    assert set(result) == {"bp", "hp", "lp_dc", "hp_hf"}
    assert result["bp"] == pytest.approx(bp, abs=1e-9)
    assert result["hp"] == pytest.approx(hp, abs=1e-9)
    assert result["lp_dc"] == pytest.approx(lp_dc, abs=1e-9)
    assert result["hp_hf"] == pytest.approx(hp_hf, abs=1e-9)


# ---- hand-computed case ------------------------------------------------------

def test_hand_case():
    # g_m1 = g_m2 = g_m3 = 10 uS, G_p1 = 2 uS, G_p2 = 1 uS, G_p3 = 5 uS; in uS:
    #   D0    = g_m3 (G_p1 G_p2 + g_m1 G_p2 + g_m1 g_m2) + G_p1 G_p2 G_p3
    #         = 10 (2 + 10 + 100) + 2 * 1 * 5 = 1120 + 10 = 1130
    #   bp    = g_m1 g_m3 G_p2 / D0 = 100 / 1130   -> -21.0616 dB
    #   hp    = g_m3 G_p1 G_p2 / D0 = 20 / 1130    -> -35.0410 dB
    #   lp_dc = g_m1 g_m2 g_m3 / D0 = 1000 / 1130  -> -1.0616 dB
    #   hp_hf = g_m3 / (g_m3 + G_p3) = 10 / 15     -> -3.5218 dB
    result = floors(10 * US, 10 * US, 10 * US, 2 * US, 1 * US, 5 * US)
    check(result, db(100 / 1130), db(20 / 1130), db(1000 / 1130), db(10 / 15))
    assert result["bp"] == pytest.approx(-21.0616, abs=1e-4)
    assert result["hp"] == pytest.approx(-35.0410, abs=1e-4)
    assert result["lp_dc"] == pytest.approx(-1.0616, abs=1e-4)
    assert result["hp_hf"] == pytest.approx(-3.5218, abs=1e-4)


def test_design_point():
    # g_m = 40 uS and R_Z = 10 GOhm at every node: BP is G_p2/g_m2 to within 1e-4 dB
    g_p = 1 / 10e9
    result = floors(40 * US, 40 * US, 40 * US, g_p, g_p, g_p)
    assert result["bp"] == pytest.approx(db(g_p / (40 * US)), abs=1e-4)
    assert result["bp"] == pytest.approx(-112.0412, abs=1e-4)
    assert result["hp"] == pytest.approx(db((g_p / (40 * US)) ** 2), abs=1e-4)
    assert result["lp_dc"] == pytest.approx(0.0, abs=1e-4)


def test_sixty_db_floor():
    # R_Z2 g_m2 = 1000 with ideal Z1 and Z3: BP = 1/1001, LP = 1000/1001, 60 dB apart
    result = floors(40 * US, 40 * US, 40 * US, 0.0, 40 * US / 1000, 0.0)
    assert result["bp"] == pytest.approx(db(1 / 1001), abs=1e-9)
    assert result["lp_dc"] == pytest.approx(db(1000 / 1001), abs=1e-9)
    assert result["bp"] - result["lp_dc"] == pytest.approx(-60.0, abs=1e-9)


# ---- unequal conductances in both orders -------------------------------------

def test_node_conductances_in_both_orders():
    # G_p1 = 2, G_p2 = 1: D0 = 10 (2 + 10 + 100) + 10 = 1130, as in the hand case
    check(floors(10 * US, 10 * US, 10 * US, 2 * US, 1 * US, 5 * US),
          db(100 / 1130), db(20 / 1130), db(1000 / 1130), db(10 / 15))
    # G_p1 = 1, G_p2 = 2: D0 = 10 (2 + 20 + 100) + 10 = 1230
    check(floors(10 * US, 10 * US, 10 * US, 1 * US, 2 * US, 5 * US),
          db(200 / 1230), db(20 / 1230), db(1000 / 1230), db(10 / 15))


def test_g_p3_against_g_p2():
    # G_p2 = 1, G_p3 = 5: as the hand case
    check(floors(10 * US, 10 * US, 10 * US, 2 * US, 1 * US, 5 * US),
          db(100 / 1130), db(20 / 1130), db(1000 / 1130), db(10 / 15))
    # G_p2 = 5, G_p3 = 1: D0 = 10 (10 + 50 + 100) + 10 = 1610
    check(floors(10 * US, 10 * US, 10 * US, 2 * US, 5 * US, 1 * US),
          db(500 / 1610), db(100 / 1610), db(1000 / 1610), db(10 / 11))


def test_transconductances_in_both_orders():
    # g_m1 = 20, g_m2 = 10, g_m3 = 40, G_p = 2, 1, 5: D0 = 40 (2 + 20 + 200) + 10 = 8890
    check(floors(20 * US, 10 * US, 40 * US, 2 * US, 1 * US, 5 * US),
          db(800 / 8890), db(80 / 8890), db(8000 / 8890), db(40 / 45))
    # g_m1 = 10, g_m2 = 20: D0 = 40 (2 + 10 + 200) + 10 = 8490
    check(floors(10 * US, 20 * US, 40 * US, 2 * US, 1 * US, 5 * US),
          db(400 / 8490), db(80 / 8490), db(8000 / 8490), db(40 / 45))
    # g_m1 = 40, g_m3 = 20: D0 = 20 (2 + 40 + 400) + 10 = 8850
    check(floors(40 * US, 10 * US, 20 * US, 2 * US, 1 * US, 5 * US),
          db(800 / 8850), db(40 / 8850), db(8000 / 8850), db(20 / 25))


# ---- ideal limit -------------------------------------------------------------

def test_ideal_nodes_give_minus_infinity():
    result = floors(40 * US, 40 * US, 40 * US, 0.0, 0.0, 0.0)
    assert result["bp"] == -math.inf
    assert result["hp"] == -math.inf
    assert result["lp_dc"] == pytest.approx(0.0, abs=1e-12)
    assert result["hp_hf"] == pytest.approx(0.0, abs=1e-12)


def test_floor_falls_20_db_per_decade_of_g_p2():
    # BP = G_p2 / (G_p2 + g_m2) with ideal Z1 and Z3, so each step is 20 dB less 2e-4 dB at most
    levels = [floors(40 * US, 40 * US, 40 * US, 0.0, g, 0.0)["bp"] for g in (1e-9, 1e-10, 1e-11)]
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-3)
    assert levels[1] - levels[2] == pytest.approx(20.0, abs=1e-3)


# ---- bad input ---------------------------------------------------------------

GOOD = (10 * US, 10 * US, 10 * US, 2 * US, 1 * US, 5 * US)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("value", [None, "1e-6", math.nan, math.inf, -math.inf, True, [1e-6]])
def test_garbled_input(position, value):
    inputs = list(GOOD)
    inputs[position] = value
    with pytest.raises(MeasureError):
        floors(*inputs)


@pytest.mark.parametrize("position", range(3))
@pytest.mark.parametrize("value", [0.0, -10 * US])
def test_transconductance_not_positive(position, value):
    inputs = list(GOOD)
    inputs[position] = value
    with pytest.raises(MeasureError, match="positive"):
        floors(*inputs)


@pytest.mark.parametrize("position", range(3, 6))
def test_negative_node_conductance(position):
    inputs = list(GOOD)
    inputs[position] = -1 * US
    with pytest.raises(MeasureError, match="negative"):
        floors(*inputs)


def test_missing_input():
    with pytest.raises(TypeError):
        floors(*GOOD[:5])


def test_out_of_float_range():
    with pytest.raises(MeasureError, match="range"):
        floors(1e200, 1e200, 1e200, 0.0, 0.0, 0.0)
