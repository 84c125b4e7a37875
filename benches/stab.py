# ==============================================================================
# stab.py  Loop gains in the whole biquad and the lag of each block
# ==============================================================================
"""Tian's loop gain at every break pair, and block lags at 2 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import sim  # noqa: E402
from measure.loop import phase_margin_deg, tian_loop_gain  # noqa: E402

F0_HZ = 2.0e6

# Each loop is opened between the port that drives it and the port it drives.
# The Z3 loop (on1 of U3 into Z3) is opened at the pair input zr, because with
# on1 cut alone the two biquad loops still hold Z3 at AC ground. At zr every
# loop through the U3 pair is open, the Z3 loop and both biquad loops.
LOOPS = {
    "u3_x":  ("XU3", "xs"),  "u1_x":  ("XU1", "xs"),  "u2_x":  ("XU2", "xs"),
    "u3_bp": ("XU3", "bpg"), "u1_bp": ("XU1", "bpg"), "u2_bp": ("XU2", "bpg"),
    "u3_bn": ("XU3", "bng"), "u1_bn": ("XU1", "bng"), "u2_bn": ("XU2", "bng"),
    "u3_z":  ("XU3", "zr"),
}
DRIVER = {"xs": "x", "bpg": "bpo", "bng": "bno", "zr": "z"}


def top(net):
    # Nets inside the assembly seen from the testbench; iin is a port.
    return "iin" if net == "iin" else f"xdut.{net}"


def loop_gain(corner, name, nodes, code=sim.RESET_CODE):
    instance, port = LOOPS[name]
    _, _, nets, _ = sim.instance_nets(sim.ASSEMBLY.read_text(), instance)
    driver, receiver = nets[sim.CCTA_PORTS.index(DRIVER[port])], "brk"
    probe = ("* Tian probe\n"
             f"Vprobe {driver} {receiver} dc 0 ac 1\n"
             f"Iprobe 0 {receiver} dc 0 ac 0\n")
    path, _ = sim.variant(corner, f"open_{name}", {(instance, port): "brk"}, inside=probe)
    b = top(receiver)
    tag = f"loop_{name}_c{code}"
    text = f"* pilot_bpf loop {name} at code {code}\n" + sim.fixture(
        corner, code=code, nodeset=nodes, assembly=path, iac=0) + sim.control(
        "ac dec 40 1k 1g",
        f"wrdata {tag}_v.txt v({b}) i(v.xdut.vprobe)",
        "alter @v.xdut.vprobe[acmag] = 0",
        "alter @i.xdut.iprobe[acmag] = 1",
        "ac dec 40 1k 1g",
        f"wrdata {tag}_i.txt v({b}) i(v.xdut.vprobe)")
    sim.run(corner, tag, text)
    names = ["frequency", f"v({b})", "i(v.xdut.vprobe)"]
    first = sim.read(corner, f"{tag}_v.txt", names)
    second = sim.read(corner, f"{tag}_i.txt", names)
    t = tian_loop_gain(first[names[1]], first[names[2]], second[names[1]], second[names[2]])
    return phase_margin_deg(first["frequency"], t)


def lags(corner, nodes):
    """Phase error of each block at 2 MHz, from ammeters in a copy of the assembly."""
    edits = {("XU3", "x"): "am_x3", ("XU3", "op1"): "am_u3",
             ("XU1", "op1"): "am_u1", ("XU2", "op1"): "am_u2"}
    meters = ("* ammeters\n"
              "Vam_x3 iin am_x3 0\n"
              "Vam_u3 am_u3 x1 0\n"
              "Vam_u1 am_u1 x2 0\n"
              "Vam_u2 am_u2 iin 0\n")
    path, _ = sim.variant(corner, "ammeters", edits, inside=meters)
    tag = "lags"
    meter = {k: f"i(v.xdut.vam_{k})" for k in ("x3", "u3", "u1", "u2")}
    text = "* pilot_bpf block lags\n" + sim.fixture(
        corner, nodeset=nodes, assembly=path) + sim.control(
        *sim.state_commands(tag),
        f"ac lin 3 {F0_HZ * 0.999:g} {F0_HZ * 1.001:g}",
        f"wrdata {tag}.txt " + " ".join(meter.values()))
    sim.run(corner, tag, text)
    sim.check_state(corner, tag)
    data = sim.read(corner, f"{tag}.txt", ["frequency", *meter.values()])
    x3, u3, u1, u2 = (data[meter[k]][1] for k in ("x3", "u3", "u1", "u2"))
    # Ideal: U3 gives -i3, each integrator +90 deg from its X current.
    return {"lag_u3_mrad": -1e3 * np.angle(-u3 / x3),
            "lag_u1_mrad": 1e3 * (np.pi / 2 - np.angle(u1 / u3)),
            "lag_u2_mrad": 1e3 * (np.pi / 2 - np.angle(u2 / u1))}


# The U3 pair loop is the one loop through a transconductor, so it is also
# opened at both ends of the code range.
CODE_SWEEP = ("u3_z", (0, 15))


def body(corner):
    name, codes = CODE_SWEEP
    # The seeds of every code are made first, side by side.
    seeds = dict(zip((sim.RESET_CODE, *codes),
                     sim.each(lambda code: sim.nodeset(corner, code), (sim.RESET_CODE, *codes))))
    nodes = seeds[sim.RESET_CODE]
    # Each loop has its own copy of the assembly, so the loops run side by side.
    margins = dict(zip(LOOPS, sim.each(lambda name: loop_gain(corner, name, nodes), LOOPS)))
    for code in codes:
        margins[f"{name}_c{code}"] = loop_gain(corner, name, seeds[code], code)
    for name, margin in margins.items():
        sim.say(f"pm_{name}_deg", margin)
    sim.say("pm_deg", min(margins.values()))
    for name, value in lags(corner, nodes).items():
        sim.say(name, value)


if __name__ == "__main__":
    sim.main(body)
