# ==============================================================================
# thd.py  BP distortion and tone gain after tuning
# ==============================================================================
"""Code search, then a 2 uA peak tone at 2.0 MHz on 2 uA and on 3 uA of DC."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from benches import trim  # noqa: E402
from measure.spectrum import harmonics, thd_dbc, tone_gain_db  # noqa: E402

TONE_HZ = 2.0e6
TONE_PEAK = 2e-6
STOP = 10e-6
PERIODS = 10
CODE_EDGE = 0.2e-6
PINS = ("v(code0)", "v(code1)", "v(code2)", "v(code3)")


def tone_run(corner, code, idc, assembly=fixture.PILOT_BPF):
    # The run starts with tune_reg in reset at the reset code, where the DC
    # state is seeded, and one clock edge loads the chosen code.
    tag = f"tone_c{code}_i{idc * 1e6:g}"
    meters = assembly.meters("bp")
    load = (CODE_EDGE, code)
    text = f"* {assembly.name} tone at code {code}\n" + fixture.deck(
        corner, code=fixture.RESET_CODE, idc=idc, tone=(TONE_PEAK, TONE_HZ), load=load,
        assembly=assembly,
        nodeset=fixture.nodeset(corner, fixture.RESET_CODE, idc, load=load, assembly=assembly)) + fixture.control(
        f"tran 1n {STOP:g} 0 2n",
        f"wrdata {tag}.txt " + " ".join(meters + list(PINS)))
    fixture.run(corner, tag, text)
    data = fixture.read(corner, f"{tag}.txt", ["time", *meters, *PINS])
    held = [int(data[pin][-1] > corner.vddd / 2) for pin in PINS]
    if held != fixture.code_bits(code):
        raise fixture.BenchError(f"{tag}: tune_reg holds {held} on code0..code3, not code {code}")
    return harmonics(data["time"], assembly.signal(data, "bp"), TONE_HZ, PERIODS, count=9)


def body(corner, assembly):
    code, error = trim.bisect(corner, assembly)
    low, high = fixture.each(lambda idc: tone_run(corner, code, idc, assembly), (2e-6, 3e-6))
    thd_low = thd_dbc(low)
    thd_high = thd_dbc(high)

    fixture.say("code", code)
    fixture.say("f0_err_pct", error)
    fixture.say("thd_2ua_dbc", thd_low)
    fixture.say("thd_3ua_dbc", thd_high)
    fixture.say("thd_dbc", max(thd_low, thd_high))
    fixture.say("tone_gain_db", tone_gain_db(low[0], TONE_PEAK))
    fixture.say("tone_gain_3ua_db", tone_gain_db(high[0], TONE_PEAK))


if __name__ == "__main__":
    fixture.main(body, assembly=True)
