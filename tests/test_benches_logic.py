# ==============================================================================
# test_benches_logic.py  Tests of the tune_reg testbench output reader
# ==============================================================================

import pytest

from benches import logic
from fixture import BenchError

CLEAN = """\
checks = 4759
resets = 260
failures = 0
unknown_after_reset = 0
benches/tune_reg_tb.sv:153: $finish called at 89971000 (1ps)
"""


def test_known_answer():
    assert logic.read_counts(CLEAN) == {"checks": 4759, "resets": 260, "failures": 0,
                                        "unknown_after_reset": 0}


def test_failures_are_read_not_zeroed():
    text = CLEAN.replace("failures = 0", "failures = 953").replace(
        "unknown_after_reset = 0", "unknown_after_reset = 12")
    counts = logic.read_counts(text)
    assert counts["failures"] == 953
    assert counts["unknown_after_reset"] == 12


def test_report_lines_are_skipped():
    text = "code 0111, expected 0110 after reset at 3500\n" + CLEAN
    assert logic.read_counts(text)["failures"] == 0


@pytest.mark.parametrize("name", ["failures", "unknown_after_reset", "checks", "resets"])
def test_missing_line(name):
    text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith(name + " "))
    with pytest.raises(BenchError):
        logic.read_counts(text)


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "", "0 0"])
def test_garbled_count(value):
    with pytest.raises(BenchError):
        logic.read_counts(CLEAN.replace("failures = 0", f"failures = {value}"))


def test_repeated_line():
    with pytest.raises(BenchError):
        logic.read_counts(CLEAN + "failures = 0\n")


def test_run_cut_short():
    with pytest.raises(BenchError):
        logic.read_counts(CLEAN.replace("checks = 4759", "checks = 120"))
    with pytest.raises(BenchError):
        logic.read_counts(CLEAN.replace("resets = 260", "resets = 3"))


def test_empty_output():
    with pytest.raises(BenchError):
        logic.read_counts("")
