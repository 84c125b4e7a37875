# ==============================================================================
# stab.py  Loop gains in the whole biquad and the lag of each block
# ==============================================================================
"""Tian's loop gain at every break pair, and block lags at 2 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import fixture  # noqa: E402
from measure.loop import phase_margin_deg, tian_loop_gain  # noqa: E402

F0_HZ = 2.0e6


def probe_lines(drivers, receivers):
    """Tian probe at one break, or at two breaks driven in anti-phase."""
    if len(drivers) == 1:
        return ("* Tian probe\n"
                f"Vprobe {drivers[0]} {receivers[0]} dc 0 ac 1\n"
                f"Iprobe 0 {receivers[0]} dc 0 ac 0\n")
    (driver_p, driver_n), (receiver_p, receiver_n) = drivers, receivers
    return ("* Tian probe, differential\n"
            f"Vprobep {driver_p} {receiver_p} dc 0 ac 1\n"
            f"Vproben {driver_n} {receiver_n} dc 0 ac 1 180\n"
            f"Iprobep 0 {receiver_p} dc 0 ac 0\n"
            f"Iproben 0 {receiver_n} dc 0 ac 0 180\n")


def loop_gain(corner, name, nodes, code=fixture.RESET_CODE, assembly=fixture.PILOT_BPF):
    loop = assembly.loops[name]
    ports, _ = fixture.port_nets(assembly, loop.instance)
    sides = ("",) if len(loop.breaks) == 1 else ("p", "n")
    receivers = [f"brk{side}" for side in sides]
    drivers = [ports[driver] for _, driver in loop.breaks]
    edits = {(loop.instance, port): receiver for (port, _), receiver in zip(loop.breaks, receivers)}
    path, _ = fixture.variant(corner, f"open_{name}", edits, inside=probe_lines(drivers, receivers),
                              assembly=assembly)
    tag = f"loop_{name}_c{code}"
    voltages = [f"v({assembly.top(receiver)})" for receiver in receivers]
    currents = [f"i(v.xdut.vprobe{side})" for side in sides]
    vectors = " ".join(voltages + currents)
    swap = [f"alter @v.xdut.vprobe{side}[acmag] = 0" for side in sides]
    swap += [f"alter @i.xdut.iprobe{side}[acmag] = 1" for side in sides]
    text = f"* {assembly.name} loop {name} at code {code}\n" + fixture.deck(
        corner, code=code, nodeset=nodes, path=path, iac=0, assembly=assembly) + fixture.control(
        "ac dec 40 1k 1g",
        f"wrdata {tag}_v.txt {vectors}",
        *swap,
        "ac dec 40 1k 1g",
        f"wrdata {tag}_i.txt {vectors}")
    fixture.run(corner, tag, text)
    names = ["frequency", *voltages, *currents]
    first = fixture.read(corner, f"{tag}_v.txt", names)
    second = fixture.read(corner, f"{tag}_i.txt", names)

    t = tian_loop_gain(half(first, voltages), half(first, currents),
                       half(second, voltages), half(second, currents))
    return phase_margin_deg(first["frequency"], t)


def half(run, vectors):
    """One probe's vector, or the differential-mode half circuit's share of a p and n pair."""
    values = [run[vector] for vector in vectors]
    return values[0] if len(values) == 1 else 0.5 * (values[0] - values[1])


def lags(corner, nodes, assembly=fixture.PILOT_BPF):
    """Phase error of each block at 2 MHz, from ammeters in a copy of the assembly."""
    path, meter = fixture.ammeter_variant(corner, "ammeters", assembly)
    tag = "lags"
    text = f"* {assembly.name} block lags\n" + fixture.deck(
        corner, nodeset=nodes, path=path, assembly=assembly) + fixture.control(
        *fixture.state_commands(tag, assembly),
        f"ac lin 3 {F0_HZ * 0.999:g} {F0_HZ * 1.001:g}",
        f"wrdata {tag}.txt " + " ".join(meter.values()))
    fixture.run(corner, tag, text)
    fixture.check_state(corner, tag, assembly)
    data = fixture.read(corner, f"{tag}.txt", ["frequency", *meter.values()])

    def current(group):
        values = [data[meter[name]][1] for name in assembly.lag_groups[group]]
        return values[0] if len(values) == 1 else values[0] - values[1]

    x3, u3, u1, u2 = (current(group) for group in ("x3", "u3", "u1", "u2"))
    # Ideal: U3 gives -i3, each integrator +90 deg from its X current.
    return {"lag_u3_mrad": -1e3 * np.angle(-u3 / x3),
            "lag_u1_mrad": 1e3 * (np.pi / 2 - np.angle(u1 / u3)),
            "lag_u2_mrad": 1e3 * (np.pi / 2 - np.angle(u2 / u1))}


# The U3 pair loop is the one loop through a transconductor, so it is also
# opened at both ends of the code range.
SWEEP_CODES = (0, 15)


def body(corner, assembly):
    name, codes = assembly.pair_loop, SWEEP_CODES
    # The seeds of every code are made first, side by side.
    seeds = dict(zip((fixture.RESET_CODE, *codes),
                     fixture.each(lambda code: fixture.nodeset(corner, code, assembly=assembly),
                                  (fixture.RESET_CODE, *codes))))
    nodes = seeds[fixture.RESET_CODE]
    # Each loop has its own copy of the assembly, so the loops run side by side.
    margins = dict(zip(assembly.loops, fixture.each(
        lambda loop: loop_gain(corner, loop, nodes, assembly=assembly), assembly.loops)))
    for code in codes:
        margins[f"{name}_c{code}"] = loop_gain(corner, name, seeds[code], code, assembly)
    for loop, margin in margins.items():
        fixture.say(f"pm_{loop}_deg", margin)
    fixture.say("pm_deg", min(margins.values()))
    for figure, value in lags(corner, nodes, assembly).items():
        fixture.say(figure, value)


if __name__ == "__main__":
    fixture.main(body, assembly=True)
