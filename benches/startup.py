# ==============================================================================
# startup.py  Start-up of the bias from dead states
# ==============================================================================
"""Running bias current from the DC state, then settling after three starts."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import sim  # noqa: E402
from measure.startup import settle_time  # noqa: E402

RUN_AFTER = 50e-6
I_RUN_RANGE = (2.5e-6, 10e-6)      # iref over the corners, 3.5 to 7.4 uA designed

# vdd ramp time, or None for vdd already up with the bias gates held off.
CASES = {"ramp_1us": 1e-6, "ramp_1ms": 1e-3, "zero_state": None}
# Settings of the start-up transients, tried in turn: extra options, the print
# step (which sets the first time step) and the largest time step of a slow
# ramp. The 1 ms ramp at tt with wcs passives stalled near 450 us under the
# first four and ran through with 50 ns. The zero-state case at cold stalled
# at 0.1 ns under the first five, and ran through with a 0.1 ns print step
# only with chgtol=1e-15.
TIGHTER = (("chgtol=1e-15", 10e-9, 200e-9), ("trtol=1", 10e-9, 200e-9),
           ("chgtol=1e-16", 10e-9, 200e-9), ("maxord=1", 10e-9, 200e-9),
           ("", 10e-9, 50e-9), ("chgtol=1e-15", 0.1e-9, 50e-9), ("trtol=1", 0.1e-9, 50e-9))


def assembly(corner):
    meter = "* ammeter on the bias output\nVam_iref iref_am iref 0\n"
    path, _ = sim.variant_bias(corner, "startup_meter", meter)
    return path


def running_current(corner, path, nodes):
    """iref in the DC state, or None where that state is not the running one."""
    tag = "run"
    text = "* pilot_bpf running bias\n" + sim.fixture(corner, nodeset=nodes, assembly=path) + sim.control(
        *sim.state_commands(tag),
        "op",
        f"wrdata {tag}.txt i(v.xdut.vam_iref)")
    try:
        sim.run(corner, tag, text)
    except sim.BenchError as error:
        # The running state was not found, so there is no current to settle
        # to; the start-up figure then reports the run length, a failure.
        print(f"note: {error}", flush=True)
        return None
    i_run = float(sim.read(corner, f"{tag}.txt", ["i(v.xdut.vam_iref)"])["i(v.xdut.vam_iref)"][0])
    sim.say("i_run_ua", i_run * 1e6)
    try:
        sim.check_state(corner, tag)
    except sim.BenchError as error:
        print(f"note: {error}", flush=True)
        return None
    if not I_RUN_RANGE[0] <= i_run <= I_RUN_RANGE[1]:
        print(f"note: running bias current {i_run * 1e6:.3f} uA is outside its range", flush=True)
        return None
    return i_run


def settle(corner, path, i_run, case):
    """Settling time of iref after one start, in seconds."""
    ramp = CASES[case]
    if ramp is None:
        supply = "dc {vdd}"
        start = 0.0
        hold = (f".ic v(xdut.vbn)=0 v(xdut.vcn)=0 v(xdut.vbp)={corner.vdd:g} "
                f"v(xdut.vcp)={corner.vdd:g}\n")
    else:
        supply = f"pwl(0 0 {ramp:g} {{vdd}})"
        start = ramp
        hold = ""
    stop = start + RUN_AFTER
    # The default tolerances stall where the U3 pair takes its tail
    # current; each of these tighter settings carries the run through.
    for attempt, (options, step, slow_step) in enumerate(TIGHTER):
        text = f"* pilot_bpf start-up, {case}\n" + sim.fixture(
            corner, assembly=path, extra=hold, options=options).replace(
            "Vdd    vdd   0  {vdd}", f"Vdd    vdd   0  {supply}") + sim.control(
            f"tran {step:g} {stop:g} 0 {20e-9 if ramp is None or ramp < 1e-5 else slow_step:g} uic",
            f"wrdata start_{case}.txt i(v.xdut.vam_iref)")
        try:
            sim.run(corner, f"start_{case}_try{attempt}", text)
            break
        except sim.BenchError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(TIGHTER) - 1:
                raise
    data = sim.read(corner, f"start_{case}.txt", ["time", "i(v.xdut.vam_iref)"])
    start = max(start, float(data["time"][0]))
    return settle_time(data["time"], data["i(v.xdut.vam_iref)"], i_run, start)


def body(corner):
    path = assembly(corner)
    nodes = sim.nodeset(corner, sim.RESET_CODE)
    i_run = running_current(corner, path, nodes)
    if i_run is None:
        # With no running state to settle to, the band is never reached.
        sim.say("t_us", RUN_AFTER * 1e6)
        return

    # The three starts are independent runs, made side by side.
    times = sim.each(lambda case: settle(corner, path, i_run, case), CASES)
    for case, time in zip(CASES, times):
        sim.say(f"t_{case}_us", time * 1e6)
    worst = max(times)
    sim.say("t_us", worst * 1e6)


if __name__ == "__main__":
    sim.main(body)
