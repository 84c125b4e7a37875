# ==============================================================================
# lp.py  LP DC gain and Q of one mismatch sample
# ==============================================================================
"""LP gain at 10 Hz and BP Q at the reset code, for the sample that signoff has drawn."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import sim  # noqa: E402
from measure.response import bandpass, gain_db_at  # noqa: E402


def body(corner):
    code = sim.RESET_CODE
    tag = "lp"
    text = "* pilot_bpf lp gain\n" + sim.fixture(
        corner, code=code, idc=2e-6, nodeset=sim.nodeset(corner, code)) + sim.control(
        *sim.state_commands(tag),
        "ac dec 40 1 100meg",
        f"wrdata {tag}.txt i(vllp) i(vlbp)")
    sim.run(corner, tag, text)
    sim.check_state(corner, tag)
    data = sim.read(corner, f"{tag}.txt", ["frequency", "i(vllp)", "i(vlbp)"])
    figures = bandpass(data["frequency"], data["i(vlbp)"])
    sim.say("gain_db", gain_db_at(data["frequency"], data["i(vllp)"], 10.0))
    sim.say("phase_deg", float(np.degrees(np.angle(data["i(vllp)"][0]))))
    sim.say("q", figures["q"])
    sim.say("f0_mhz", figures["f0_hz"] / 1e6)


if __name__ == "__main__":
    sim.main(body)
