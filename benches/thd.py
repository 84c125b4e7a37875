# ==============================================================================
# thd.py  BP distortion and tone gain after tuning
# ==============================================================================
"""Code search, then a 2 uA peak tone at 2.0 MHz on 2 uA and on 3 uA of DC."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import sim, trim  # noqa: E402
from measure.spectrum import harmonics, thd_dbc, tone_gain_db  # noqa: E402

TONE_HZ = 2.0e6
TONE_PEAK = 2e-6
STOP = 20e-6
PERIODS = 10
CODE_EDGE = 0.2e-6
PINS = ("v(code0)", "v(code1)", "v(code2)", "v(code3)")


def tone_run(corner, code, idc):
    # The run starts with tune_reg in reset at the reset code, where the DC
    # state is seeded, and one clock edge loads the chosen code.
    tag = f"tone_c{code}_i{idc * 1e6:g}"
    text = f"* pilot_bpf tone at code {code}\n" + sim.fixture(
        corner, code=sim.RESET_CODE, idc=idc, tone=(TONE_PEAK, TONE_HZ),
        load=(CODE_EDGE, code),
        nodeset=sim.nodeset(corner, sim.RESET_CODE, idc, load=(CODE_EDGE, code))) + sim.control(
        f"tran 1n {STOP:g} 0 2n",
        f"wrdata {tag}.txt i(vlbp) " + " ".join(PINS))
    sim.run(corner, tag, text)
    data = sim.read(corner, f"{tag}.txt", ["time", "i(vlbp)", *PINS])
    held = [int(data[pin][-1] > corner.vddd / 2) for pin in PINS]
    if held != sim.code_bits(code):
        raise sim.BenchError(f"{tag}: tune_reg holds {held} on code0..code3, not code {code}")
    return harmonics(data["time"], data["i(vlbp)"], TONE_HZ, PERIODS, count=9)


def body(corner):
    code, error = trim.bisect(corner)
    low, high = sim.each(lambda idc: tone_run(corner, code, idc), (2e-6, 3e-6))
    thd_low = thd_dbc(low)
    thd_high = thd_dbc(high)

    sim.say("code", code)
    sim.say("f0_err_pct", error)
    sim.say("thd_2ua_dbc", thd_low)
    sim.say("thd_3ua_dbc", thd_high)
    sim.say("thd_dbc", max(thd_low, thd_high))
    sim.say("tone_gain_db", tone_gain_db(low[0], TONE_PEAK))
    sim.say("tone_gain_3ua_db", tone_gain_db(high[0], TONE_PEAK))


if __name__ == "__main__":
    sim.main(body)
