# ==============================================================================
# trim.py  Code search, f0, Q and BP floor of the biquad
# ==============================================================================
"""Sweep every code in AC, pick the one nearest 2.0 MHz and measure BP there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import sim  # noqa: E402
from measure.response import bandpass, floor_db  # noqa: E402
from measure.search import bisect_code, nearest_code  # noqa: E402

TARGET_HZ = 2.0e6


def response(corner, code, idc=2e-6):
    """BP, LP and HP responses at one code, after the running-state check."""
    tag = f"ac_c{code}"
    text = f"* pilot_bpf ac at code {code}\n" + sim.fixture(
        corner, code=code, idc=idc, nodeset=sim.nodeset(corner, code, idc)) + sim.control(
        *sim.state_commands(tag),
        "ac dec 40 1 100meg",
        f"wrdata {tag}.txt i(vlbp) i(vllp) i(vlhp)")
    sim.run(corner, tag, text)
    state = sim.check_state(corner, tag)
    data = sim.read(corner, f"{tag}.txt", ["frequency", "i(vlbp)", "i(vllp)", "i(vlhp)"])
    return data, state


def search(corner):
    """f0 of every code; returns the chosen code, its error and all results."""
    results = {}
    for code, (data, state) in enumerate(sim.each(lambda c: response(corner, c), range(16))):
        results[code] = (bandpass(data["frequency"], data["i(vlbp)"]), data, state)
    code, error = nearest_code({c: r[0]["f0_hz"] for c, r in results.items()}, TARGET_HZ)
    return code, error, results


def bisect(corner):
    """Chosen code and its f0 error from about six codes, for benches that need no sweep."""
    def f0(code):
        data, _ = response(corner, code)
        return bandpass(data["frequency"], data["i(vlbp)"])["f0_hz"]
    code, error, _ = bisect_code(f0, TARGET_HZ)
    return code, error


def body(corner):
    code, error, results = search(corner)
    figures, data, state = results[code]
    untrimmed = results[sim.RESET_CODE][0]["f0_hz"]

    sim.say("code", code)
    sim.say("f0_untrimmed_mhz", untrimmed / 1e6)
    sim.say("f0_mhz", figures["f0_hz"] / 1e6)
    sim.say("f0_err_pct", error)
    sim.say("q", figures["q"])
    sim.say("bp_peak_db", figures["peak_db"])
    sim.say("bp_floor_db", floor_db(data["frequency"], data["i(vlbp)"], 100.0))
    sim.say("bp_floor_1hz_db", floor_db(data["frequency"], data["i(vlbp)"], 1.0))
    sim.say("supply_ua", state["supply_ua"])
    sim.say("z_drift_mv", state["z_drift_mv"])
    for output in ("hp", "bp", "lp"):
        sim.say(f"{output}_dc_ua", state[f"{output}_dc_ua"])
    for c in range(16):
        sim.say(f"f0_code{c}_mhz", results[c][0]["f0_hz"] / 1e6)


if __name__ == "__main__":
    sim.main(body)
