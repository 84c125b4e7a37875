# ==============================================================================
# test_benches_flow.py  Tests of the flow report readers
# ==============================================================================

import json

import pytest

from benches import flow
from fixture import BenchError

SLACKS = "slow setup 15.2457 hold 0.4540\nfast setup 15.6843 hold 0.1868\n"

ROUTER_REPORT = """\
violation type: Short
	srcs: net12 net15
	bbox = ( 30.24, 40.11 ) - ( 30.44, 40.31 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net3 PIN/VDD
	bbox = ( 50.00, 21.00 ) - ( 50.10, 21.20 ) on Layer Metal1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- slack -------------------------------------------------------------------

def test_slacks_known_answer(tmp_path):
    slacks = flow.corner_slacks(write(tmp_path, "slack.rpt", SLACKS))
    assert slacks == {"slow": {"setup": 15.2457, "hold": 0.454},
                      "fast": {"setup": 15.6843, "hold": 0.1868}}
    assert flow.worst(slacks, "setup") == 15.2457
    assert flow.worst(slacks, "hold") == 0.1868


def test_worst_in_either_order():
    first = {"slow": {"setup": -0.30, "hold": 0.20}, "fast": {"setup": 0.10, "hold": -0.05}}
    second = {"slow": {"setup": 0.10, "hold": -0.05}, "fast": {"setup": -0.30, "hold": 0.20}}
    for slacks in (first, second):
        assert flow.worst(slacks, "setup") == -0.30
        assert flow.worst(slacks, "hold") == -0.05


def test_negative_slack_keeps_its_sign(tmp_path):
    text = SLACKS.replace("hold 0.1868", "hold -0.1868")
    assert flow.worst(flow.corner_slacks(write(tmp_path, "slack.rpt", text)), "hold") == -0.1868


@pytest.mark.parametrize("text", [
    "",
    "slow setup 15.2457 hold 0.4540\n",
    SLACKS + "slow setup 15.2457 hold 0.4540\n",
    SLACKS.replace("0.1868", "INF"),
    SLACKS.replace("0.1868", "nan"),
    SLACKS.replace("0.1868", "0.18x"),
    SLACKS.replace("hold", "min"),
    SLACKS + "worst slack max 15.25\n",
    SLACKS.replace("fast", "typ"),
])
def test_slacks_garbled(tmp_path, text):
    with pytest.raises(BenchError):
        flow.corner_slacks(write(tmp_path, "slack.rpt", text))


def test_slacks_missing(tmp_path):
    with pytest.raises(BenchError):
        flow.corner_slacks(tmp_path / "slack.rpt")


def test_flow_metric_must_agree():
    flow.agree(0.1868, 0.186821, "hold")
    with pytest.raises(BenchError):
        flow.agree(0.1868, 0.3736, "hold")
    with pytest.raises(BenchError):
        flow.agree(0.1868, -0.1868, "hold")


# ---- metrics -----------------------------------------------------------------

def test_metric_known_answer(tmp_path):
    path = write(tmp_path, "6_report.json", json.dumps({"finish__timing__setup__ws": 15.2457}))
    assert flow.read_metric(path, "finish__timing__setup__ws") == 15.2457


@pytest.mark.parametrize("text", ["{}", "not json", '{"finish__timing__setup__ws": "N/A"}',
                                  '{"finish__timing__setup__ws": null}', "[1]"])
def test_metric_garbled(tmp_path, text):
    with pytest.raises(BenchError):
        flow.read_metric(write(tmp_path, "6_report.json", text), "finish__timing__setup__ws")


def test_metric_missing(tmp_path):
    with pytest.raises(BenchError):
        flow.read_metric(tmp_path / "6_report.json", "finish__timing__setup__ws")


# ---- violations --------------------------------------------------------------

def route_files(tmp_path, report, count):
    return (write(tmp_path, "5_route_drc.rpt", report),
            write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": count})))


def test_router_clean(tmp_path):
    assert flow.router_violations(*route_files(tmp_path, "", 0)) == 0


def test_router_known_answer(tmp_path):
    assert flow.router_violations(*route_files(tmp_path, ROUTER_REPORT, 2)) == 2


@pytest.mark.parametrize("report, count", [(ROUTER_REPORT, 0), ("", 2), ("", -1), ("", 1.5)])
def test_router_disagreement(tmp_path, report, count):
    with pytest.raises(BenchError):
        flow.router_violations(*route_files(tmp_path, report, count))


def test_router_report_missing(tmp_path):
    _, metrics = route_files(tmp_path, "", 0)
    with pytest.raises(BenchError):
        flow.router_violations(tmp_path / "none.rpt", metrics)


def test_drc_count(tmp_path):
    assert flow.drc_count(write(tmp_path, "6_drc_count.rpt", "0\n")) == 0
    assert flow.drc_count(write(tmp_path, "6_drc_count.rpt", "15\n")) == 15


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform", "-1", "1.0"])
def test_drc_count_garbled(tmp_path, text):
    with pytest.raises(BenchError):
        flow.drc_count(write(tmp_path, "6_drc_count.rpt", text))


def test_drc_count_missing(tmp_path):
    with pytest.raises(BenchError):
        flow.drc_count(tmp_path / "6_drc_count.rpt")
