# ==============================================================================
# model_thd.py  BP distortion of the model against input amplitude
# ==============================================================================
"""Extract the model, tune it to 2.0 MHz, then a grid of tones on the photocurrent."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from benches import model  # noqa: E402
from measure.response import bandpass  # noqa: E402
from measure.search import bisect_code  # noqa: E402
from measure.spectrum import harmonics, thd_dbc, tone_gain_db  # noqa: E402
from model import extract  # noqa: E402

TONE_HZ = 2.0e6
STOP = 20e-6
PERIODS = 10
DC_UA = (0.0, 1.0, 2.0, 3.0)
PEAK_UA = (0.5, 1.0, 2.0, 3.0, 4.0)


def grid():
    """(DC, peak) pairs in uA with the tone never above the DC, because a
    photocurrent cannot reverse."""
    return [(dc, peak) for dc in DC_UA for peak in PEAK_UA if peak <= dc]


def tone_run(corner, params, figures, code, dc, peak):
    tag = f"model_tone_c{code}_i{dc:g}_a{peak:g}"
    path = model.model_assembly(corner, params, figures, code)
    deck = f"* pilot_bpf Verilog-A biquad, tone at code {code}\n" + fixture.deck(
        corner, code=code, idc=dc * 1e-6, tone=(peak * 1e-6, TONE_HZ), path=path,
        nodeset=model.model_nodeset(corner, code)) + fixture.control(
        f"pre_osdi {model.OSDI}",
        f"tran 1n {STOP:g} 0 2n",
        f"wrdata {tag}.txt i(vlbp)")
    fixture.run(corner, tag, deck)
    data = fixture.read(corner, f"{tag}.txt", ["time", "i(vlbp)"])
    return harmonics(data["time"], data["i(vlbp)"], TONE_HZ, PERIODS, count=9)


def body(corner):
    state = extract.biquad_state(corner)
    params, figures = extract.extract(corner, state)

    def f0(code):
        path = model.model_assembly(corner, params, figures, code)
        data, tails, _ = model.model_response(corner, path, params, code)
        model.check_tails(tails, figures, code)
        return bandpass(data["frequency"], data["i(vlbp)"])["f0_hz"]

    code, error, _ = bisect_code(f0, TONE_HZ)
    fixture.say("code", code)
    fixture.say("f0_err_pct", error)
    worst = None
    for dc, peak in grid():
        amplitudes = tone_run(corner, params, figures, code, dc, peak)
        thd = thd_dbc(amplitudes)
        name = f"i{dc:g}_a{peak:g}".replace(".", "p")
        fixture.say(f"thd_{name}_dbc", thd)
        fixture.say(f"gain_{name}_db", tone_gain_db(amplitudes[0], peak * 1e-6))
        worst = thd if worst is None else max(worst, thd)
    fixture.say("thd_dbc", worst)


if __name__ == "__main__":
    fixture.main(body)
