# ==============================================================================
# startup.py  Start-up, power-down and wake of the IP
# ==============================================================================
"""Running bias from the DC state, settling after three starts, and the en cases."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.startup import settle_time  # noqa: E402

RUN_AFTER = 50e-6
I_RUN_RANGE = (2.5e-6, 10e-6)      # iref over the corners, 3.5 to 7.4 uA designed
Z_BAND = 5e-3                      # V about the running level of each Z node

# vdd ramp time, or None for vdd already up with the bias gates held off. In
# the ramps en is high before vdd rises.
CASES = {"ramp_1us": 1e-6, "ramp_1ms": 1e-3, "zero_state": None}

# ---- power-down and wake -----------------------------------------------------
EN_FALL = 2e-6                     # s, en falls from the running state
PD_HOLD = 30e-6                    # s in power-down before the end
PD_WINDOW = 2e-6                   # s, supply averaged over four tone periods
PD_CASES = {"pd_lit": 3e-6, "pd_dark": 0.0}   # photocurrent at the end
TONE = (2e-6, 2.0e6)               # A peak and Hz, on during en falling
WAKE_AT = 2e-6                     # s, en rises from the power-down state
EDGE = 1e-9
# Settings of the start-up transients, tried in turn: extra options, the print
# step (which sets the first time step) and the largest time step of a slow
# ramp. The 1 ms ramp at tt with wcs passives stalled near 450 us under the
# first four and ran through with 50 ns. The zero-state case at cold stalled
# at 0.1 ns under the first five, and ran through with a 0.1 ns print step
# only with chgtol=1e-15.
TIGHTER = (("chgtol=1e-15", 10e-9, 200e-9), ("trtol=1", 10e-9, 200e-9),
           ("chgtol=1e-16", 10e-9, 200e-9), ("maxord=1", 10e-9, 200e-9),
           ("", 10e-9, 50e-9), ("chgtol=1e-15", 0.1e-9, 50e-9), ("trtol=1", 0.1e-9, 50e-9))


def metered(corner, assembly):
    meter = "* ammeter on the bias output\nVam_iref iref_am iref 0\n"
    path, _ = fixture.variant_bias(corner, "startup_meter", meter, assembly)
    return path


def running_current(corner, path, nodes, assembly):
    """iref and the Z levels in the DC state, or None where that state is not the running one."""
    tag = "run"
    text = f"* {assembly.name} running bias\n" + fixture.deck(
        corner, nodeset=nodes, path=path, assembly=assembly) + fixture.control(
        *fixture.state_commands(tag, assembly),
        "op",
        f"wrdata {tag}.txt i(v.xdut.vam_iref) " + " ".join(f"v({node})" for node in assembly.z_nodes))
    try:
        fixture.run(corner, tag, text)
    except fixture.BenchError as error:
        # The running state was not found, so there is no current to settle
        # to; the start-up figure then reports the run length, a failure.
        print(f"note: {error}", flush=True)
        return None
    names = ["i(v.xdut.vam_iref)"] + [f"v({node})" for node in assembly.z_nodes]
    point = fixture.read(corner, f"{tag}.txt", names)
    i_run = float(point["i(v.xdut.vam_iref)"][0])
    levels = {node: float(point[f"v({node})"][0]) for node in assembly.z_nodes}
    fixture.say("i_run_ua", i_run * 1e6)
    try:
        fixture.check_state(corner, tag, assembly)
    except fixture.BenchError as error:
        print(f"note: {error}", flush=True)
        return None
    if not I_RUN_RANGE[0] <= i_run <= I_RUN_RANGE[1]:
        print(f"note: running bias current {i_run * 1e6:.3f} uA is outside its range", flush=True)
        return None
    return i_run, levels


def transient(corner, name, text_of, stop, slow_step=None, assembly=fixture.PILOT_BPF):
    """Run a transient deck under each setting of TIGHTER until one goes through."""
    probes = probe_names(assembly)
    # The default tolerances stall where the U3 pair takes its tail
    # current; each of these tighter settings carries the run through.
    for attempt, (options, step, slow) in enumerate(TIGHTER):
        text = text_of(options) + fixture.control(
            f"tran {step:g} {stop:g} 0 {slow if slow_step else 20e-9:g} uic",
            f"wrdata {name}.txt " + " ".join(probes))
        try:
            fixture.run(corner, f"{name}_try{attempt}", text)
            break
        except fixture.BenchError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(TIGHTER) - 1:
                raise
    return fixture.read(corner, f"{name}.txt", ["time", *probes])


def probe_names(assembly):
    return (["i(v.xdut.vam_iref)"] + [f"v({net})" for net in assembly.inputs]
            + ["v(vdd)", "i(vdd)", "i(vddd)"] + [f"v({node})" for node in assembly.z_nodes])


def zero_state(corner):
    """Bias gates at their power-down rails, every other node at 0 V."""
    return (f".ic v(xdut.vbn)=0 v(xdut.vcn)=0 v(xdut.vbp)={corner.vdd:g} "
            f"v(xdut.vcp)={corner.vdd:g}\n")


def settle(corner, path, i_run, case, levels=None, assembly=fixture.PILOT_BPF):
    """Settling time after one start, in seconds.

    It is the time of iref alone, or with levels the later of iref and
    every Z node, each within Z_BAND of its running level.
    """
    ramp = CASES[case]
    if ramp is None:
        supply = "dc {vdd}"
        start = 0.0
        hold = zero_state(corner)
    else:
        supply = f"pwl(0 0 {ramp:g} {{vdd}})"
        start = ramp
        hold = ""

    def text_of(options):
        return f"* {assembly.name} start-up, {case}\n" + fixture.deck(
            corner, path=path, extra=hold, options=options, assembly=assembly).replace(
            "Vdd    vdd   0  {vdd}", f"Vdd    vdd   0  {supply}")

    slow = ramp is not None and ramp >= 1e-5
    data = transient(corner, f"start_{case}", text_of, start + RUN_AFTER, slow, assembly)
    start = max(start, float(data["time"][0]))
    time = data["time"]
    times = [settle_time(time, data["i(v.xdut.vam_iref)"], i_run, start)]
    for node, level in (levels or {}).items():
        times.append(settle_time(time, data[f"v({node})"], level, start, band=Z_BAND / level))
    return max(times)


def power_down(corner, path, nodes, case):
    """IP supply current at the end of power-down, and the highest iin there.

    en falls during a tone from the running state. The photodiode has its own
    supply, so vdd and vdd_d carry only the IP's current. A second source
    steps the photocurrent to its final value once en is low.
    """
    final = PD_CASES[case]
    step_at = EN_FALL + 1e-6
    stop = EN_FALL + PD_HOLD
    high = f"{corner.vddd:g}"
    change = final - 2e-6
    extra = (f"Ipd_step vpd iin pwl(0 0 {step_at:g} 0 {step_at + 1e-6:g} {change:g})\n"
             f"Ipd_tone vpd iin sin(0 {TONE[0] if final else 0:g} {TONE[1]:g})\n")
    enable = f"pwl(0 {high} {EN_FALL:g} {high} {EN_FALL + EDGE:g} 0)"
    probes = probe_names(fixture.PILOT_BPF)
    text = f"* pilot_bpf power-down, {case}\n" + fixture.deck(
        corner, idc=2e-6, iac=0, nodeset=nodes, path=path, extra=extra,
        enable=enable, photo_supply="vpd") + fixture.control(
        f"tran 2n {stop:g} 0 20n",
        f"wrdata {case}.txt " + " ".join(probes))
    fixture.run(corner, case, text)
    data = fixture.read(corner, f"{case}.txt", ["time", *probes])
    time = data["time"]
    end = time >= stop - PD_WINDOW
    supply = -(data["i(vdd)"] + data["i(vddd)"])
    current = float(np.trapezoid(supply[end], time[end]) / (time[end][-1] - time[end][0]))
    down = time >= step_at + 1e-6
    iin_high = float(data["v(iin)"][down].max())
    vdd = float(data["v(vdd)"][-1])
    if iin_high >= vdd:
        raise fixture.BenchError(f"{case}: iin reaches {iin_high:.3f} V with vdd at {vdd:.3f} V")
    return current, iin_high


def wake(corner, path, i_run, levels):
    """Time from en rising, lit at 2 uA with no tone, until the bias and every Z node settle."""
    high = f"{corner.vddd:g}"
    enable = f"pwl(0 0 {WAKE_AT:g} 0 {WAKE_AT + EDGE:g} {high})"

    def text_of(options):
        return "* pilot_bpf wake from en\n" + fixture.deck(
            corner, idc=2e-6, iac=0, path=path, extra=zero_state(corner),
            options=options, enable=enable)

    data = transient(corner, "wake", text_of, WAKE_AT + RUN_AFTER)
    time = data["time"]
    times = [settle_time(time, data["i(v.xdut.vam_iref)"], i_run, WAKE_AT)]
    for node, level in levels.items():
        times.append(settle_time(time, data[f"v({node})"], level, WAKE_AT, band=Z_BAND / level))
    return max(times)


def body(corner, assembly):
    path = metered(corner, assembly)
    nodes = fixture.nodeset(corner, fixture.RESET_CODE, assembly=assembly)
    running = running_current(corner, path, nodes, assembly)
    if running is None:
        # With no running state to settle to, the band is never reached.
        fixture.say("t_us", RUN_AFTER * 1e6)
        if not assembly.differential:
            fixture.say("pd_wake_us", RUN_AFTER * 1e6)
        return
    i_run, levels = running

    # The starts and the power-down cases are independent runs, made side by
    # side. The differential assembly has no power-down case, and each of its
    # starts also waits for every Z node of every pair.
    jobs = [("start", case) for case in CASES]
    if not assembly.differential:
        jobs += [("down", case) for case in PD_CASES] + [("wake", None)]
    z_levels = levels if assembly.differential else None

    def job(item):
        kind, case = item
        if kind == "start":
            return settle(corner, path, i_run, case, z_levels, assembly)
        if kind == "down":
            return power_down(corner, path, nodes, case)
        return wake(corner, path, i_run, levels)

    results = dict(zip(jobs, fixture.each(job, jobs)))
    times = [results[("start", case)] for case in CASES]
    for case, time in zip(CASES, times):
        fixture.say(f"t_{case}_us", time * 1e6)
    fixture.say("t_us", max(times) * 1e6)
    if assembly.differential:
        return

    supplies = []
    for case in PD_CASES:
        current, iin_high = results[("down", case)]
        supplies.append(current)
        fixture.say(f"{case}_supply_ua", current * 1e6)
        fixture.say(f"{case}_iin_v", iin_high)
    fixture.say("pd_supply_ua", max(supplies) * 1e6)
    fixture.say("pd_wake_us", results[("wake", None)] * 1e6)


if __name__ == "__main__":
    fixture.main(body, assembly=True)
