# ==============================================================================
# tone.py  Tone gain and supply power at the reset code
# ==============================================================================
"""The whole circuit at the reset code, untuned, with a 2 MHz tone on 2 uA."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.spectrum import harmonics, tone_gain_db  # noqa: E402

TONE_HZ = 2.0e6
TONE_PEAK = 2e-6
STOP = 10e-6
PERIODS = 10


def average(time, value, start):
    # Trapezoidal mean over a window of whole periods.
    keep = time >= start
    t, v = time[keep], value[keep]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def body(corner, assembly):
    code = fixture.RESET_CODE
    nodes = fixture.nodeset(corner, code, assembly=assembly)
    state = fixture.running_state(corner, code, nodes, "state", assembly=assembly)
    tag = "tone"
    meters = assembly.meters("bp")
    supplies = ["i(vdd)", "i(vddd)", "v(vdd)", "v(vddd)"]
    text = f"* {assembly.name} tone at the reset code\n" + fixture.deck(
        corner, code=code, idc=2e-6, tone=(TONE_PEAK, TONE_HZ), nodeset=nodes,
        assembly=assembly) + fixture.control(
        f"tran 1n {STOP:g} 0 2n",
        f"wrdata {tag}.txt " + " ".join(meters + supplies))
    fixture.run(corner, tag, text)
    data = fixture.read(corner, f"{tag}.txt", ["time", *meters, *supplies])

    amplitudes = harmonics(data["time"], assembly.signal(data, "bp"), TONE_HZ, PERIODS, count=9)
    start = STOP - PERIODS / TONE_HZ
    power = -(average(data["time"], data["i(vdd)"] * data["v(vdd)"], start)
              + average(data["time"], data["i(vddd)"] * data["v(vddd)"], start))

    fixture.say("gain_db", tone_gain_db(amplitudes[0], TONE_PEAK))
    fixture.say("power_mw", power * 1e3)
    fixture.say("supply_ua", state["supply_ua"])


if __name__ == "__main__":
    fixture.main(body, assembly=True)
