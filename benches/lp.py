# ==============================================================================
# lp.py  LP DC gain, Q and rejection of one mismatch sample
# ==============================================================================
"""LP gain at 10 Hz and BP Q at the reset code, for the sample that signoff has drawn."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.response import bandpass, gain_db_at  # noqa: E402


def body(corner, assembly):
    code = fixture.RESET_CODE
    tag = "lp"
    meters = [meter for signal in ("lp", "bp", "hp") for meter in assembly.meters(signal)]
    commands = [*fixture.state_commands(tag, assembly),
                "ac dec 40 1 100meg",
                f"wrdata {tag}.txt " + " ".join(meters)]
    if assembly.differential:
        commands += fixture.rejection_commands(tag, assembly)
    text = f"* {assembly.name} lp gain\n" + fixture.deck(
        corner, code=code, idc=2e-6, assembly=assembly,
        nodeset=fixture.nodeset(corner, code, assembly=assembly)) + fixture.control(*commands)
    fixture.run(corner, tag, text)
    fixture.check_state(corner, tag, assembly)
    raw = fixture.read(corner, f"{tag}.txt", ["frequency", *meters])
    frequency = raw["frequency"]
    lp, bp, hp = (assembly.signal(raw, signal) for signal in ("lp", "bp", "hp"))
    figures = bandpass(frequency, bp)
    fixture.check_signs(tag, frequency, bp, lp, hp, figures["f0_hz"])

    fixture.say("gain_db", gain_db_at(frequency, lp, 10.0))
    fixture.say("phase_deg", float(np.degrees(np.angle(lp[0]))))
    fixture.say("q", figures["q"])
    fixture.say("f0_mhz", figures["f0_hz"] / 1e6)
    if assembly.differential:
        differential, common, rejection = fixture.read_rejection(corner, tag, assembly)
        fixture.say("cmrr_db", rejection)
        fixture.say("bp_dm_2mhz_db", 20 * np.log10(abs(differential)))
        fixture.say("bp_cm_2mhz_db", 20 * np.log10(abs(common)))


if __name__ == "__main__":
    fixture.main(body, assembly=True)
