# ==============================================================================
# trim.py  Code search, f0, Q and BP floor of the biquad
# ==============================================================================
"""Find the code nearest 2.0 MHz in AC by bisection and measure BP there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.response import bandpass, floor_db  # noqa: E402
from measure.search import bisect_code, nearest_code  # noqa: E402

TARGET_HZ = 2.0e6
RUN_IDC = 2e-6
# Input DC per side at which the differential biquad is also read at its
# chosen code. U3's common-mode correction carries this DC and must hold its
# range over it.
SIDE_IDC = (0.0, 3e-6)


def response(corner, code, idc=RUN_IDC, assembly=fixture.PILOT_BPF, seed_idc=None):
    """BP, LP and HP responses at one code, after the running-state and sign checks."""
    tag = f"ac_c{code}" + ("" if idc == RUN_IDC else f"_i{idc * 1e6:g}")
    meters = [meter for signal in ("bp", "lp", "hp") for meter in assembly.meters(signal)]
    commands = [*fixture.state_commands(tag, assembly),
                "ac dec 40 1 100meg",
                f"wrdata {tag}.txt " + " ".join(meters)]
    if assembly.differential:
        commands += fixture.rejection_commands(tag, assembly)
    text = f"* {assembly.name} ac at code {code}\n" + fixture.deck(
        corner, code=code, idc=idc, assembly=assembly,
        nodeset=fixture.nodeset(corner, code, idc, assembly=assembly, seed_idc=seed_idc)) + fixture.control(
        *commands)
    fixture.run(corner, tag, text)
    state = fixture.check_state(corner, tag, assembly)
    raw = fixture.read(corner, f"{tag}.txt", ["frequency", *meters])
    data = {"frequency": raw["frequency"],
            **{f"i(vl{signal})": assembly.signal(raw, signal) for signal in ("bp", "lp", "hp")}}
    f0 = bandpass(data["frequency"], data["i(vlbp)"])["f0_hz"]
    fixture.check_signs(tag, data["frequency"], data["i(vlbp)"], data["i(vllp)"], data["i(vlhp)"], f0)
    if assembly.differential:
        state["rejection_db"] = fixture.read_rejection(corner, tag, assembly)[2]
    return data, state


def search(corner, assembly=fixture.PILOT_BPF):
    """f0 of every code; returns the chosen code, its error and all results."""
    results = {}
    for code, (data, state) in enumerate(fixture.each(lambda c: response(corner, c, assembly=assembly),
                                                      range(16))):
        results[code] = (bandpass(data["frequency"], data["i(vlbp)"]), data, state)
    code, error = nearest_code({c: r[0]["f0_hz"] for c, r in results.items()}, TARGET_HZ)
    return code, error, results


def bisect(corner, assembly=fixture.PILOT_BPF, results=None):
    """Chosen code and its f0 error from about six codes, for benches that need no sweep.

    results, where given, collects the figures, response and state of every
    code measured.
    """
    results = {} if results is None else results

    def measure(code):
        if code not in results:
            data, state = response(corner, code, assembly=assembly)
            results[code] = (bandpass(data["frequency"], data["i(vlbp)"]), data, state)
        return results[code][0]["f0_hz"]

    # Both ends and the reset code are measured side by side first, because
    # bisection at tt visits them anyway.
    fixture.each(measure, (0, 15, fixture.RESET_CODE))
    code, error, _ = bisect_code(measure, TARGET_HZ)
    return code, error


def side_response(corner, code, idc, assembly):
    """BP figures at another input DC, or None where that DC has no running state."""
    # Newton usually reaches the state at another DC from the 2 uA seed, which
    # saves two seed transients. Where it does not, the DC gets seeds of its own.
    try:
        data, _ = response(corner, code, idc, assembly, seed_idc=RUN_IDC)
    except fixture.BenchError as error:
        print(f"note: {error}; seeding at {idc * 1e6:g} uA", flush=True)
        try:
            data, _ = response(corner, code, idc, assembly)
        except fixture.BenchError as error:
            # The rows are read at the running DC, so a miss here is printed
            # as a figure of its own and does not stop them.
            print(f"note: {error}", flush=True)
            return None
    return bandpass(data["frequency"], data["i(vlbp)"])


def body(corner, assembly, sweep=False):
    if sweep:
        code, error, results = search(corner, assembly)
    else:
        results = {}
        code, error = bisect(corner, assembly, results)
    figures, data, state = results[code]
    untrimmed = results[fixture.RESET_CODE][0]["f0_hz"]

    fixture.say("code", code)
    fixture.say("f0_untrimmed_mhz", untrimmed / 1e6)
    fixture.say("f0_mhz", figures["f0_hz"] / 1e6)
    fixture.say("f0_err_pct", error)
    fixture.say("q", figures["q"])
    fixture.say("bp_peak_db", figures["peak_db"])
    fixture.say("bp_floor_db", floor_db(data["frequency"], data["i(vlbp)"], 100.0))
    fixture.say("bp_floor_1hz_db", floor_db(data["frequency"], data["i(vlbp)"], 1.0))
    fixture.say("supply_ua", state["supply_ua"])
    fixture.say("z_drift_mv", state["z_drift_mv"])
    for output in assembly.outputs:
        fixture.say(f"{output}_dc_ua", state[f"{output}_dc_ua"])
    if assembly.differential:
        fixture.say("z_common_max_mv", state["z_common_max_mv"])
        fixture.say("rejection_db", state["rejection_db"])
        sides = fixture.each(lambda idc: side_response(corner, code, idc, assembly), SIDE_IDC)
        for idc, side in zip(SIDE_IDC, sides):
            fixture.say(f"running_{idc * 1e6:g}ua", int(side is not None))
            if side is not None:
                fixture.say(f"f0_{idc * 1e6:g}ua_mhz", side["f0_hz"] / 1e6)
                fixture.say(f"q_{idc * 1e6:g}ua", side["q"])
    for c in sorted(results):
        fixture.say(f"f0_code{c}_mhz", results[c][0]["f0_hz"] / 1e6)


if __name__ == "__main__":
    # "sweep" after the assembly's name measures all 16 codes, for the
    # datasheet's f0 against code (make codes). CI bisects.
    SWEEP = "sweep" in sys.argv[1:]
    if SWEEP:
        sys.argv.remove("sweep")
    fixture.main(lambda corner, assembly: body(corner, assembly, SWEEP), assembly=True)
