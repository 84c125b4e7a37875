# ==============================================================================
# extract.py  CCTA model parameters from block testbenches
# ==============================================================================
"""Fit the Verilog-A CCTA to each instance of the assembly at one corner."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import fixture  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

INSTANCES = ("XU3", "XU1", "XU2")
CCTA_CELLS = ("ccta", "ccta_in")
SIGNAL_PORTS = ("y", "x", "z", "op1", "op2", "on1")
OUTPUTS = ("op1", "op2", "on1")
METERED = SIGNAL_PORTS + ("itail",)
SUPPLIES = ("vdd", "vss")
CODES = (0, fixture.RESET_CODE, 15)
PARAMS_FILE = "model_params.json"

# ---- steps and frequencies ---------------------------------------------------
STEP_V = 10e-3                  # V, Z net and port steps about the DC level
STEP_X = 0.2e-6                 # A, X current step
COPY_HZ = (1e6, 2e6, 3e6, 4e6)  # points of the pole and zero fit
NODE_HZ = 2e6                   # node capacitances and R_X
X_NODE_HZ = 1e9                 # X capacitance, far above the X loop
R_TAIL = 1e3                    # Ohm, tail sense resistor of the model
R_Y_MAX = 1e15                  # Ohm, ceiling of R_Y
BISECTIONS = 200

TAIL_LOAD = "sg13_hv_pmos  w=8u   l=2u"

# Nets of the assembly's ports as the fixture's deck body names them.
TOP_NETS = {"vdd": "vdd", "vss": "0", "vdd_d": "vddd", "iin": "iin",
            "hp": "hp", "bp": "bp", "lp": "lp"}


# ==============================================================================
# Fitting arithmetic
# ==============================================================================

def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def slope(name, x_low, y_low, x_high, y_high):
    """Slope of y against x through two operating points."""
    x_low, y_low = number(f"{name} x", x_low), number(f"{name} y", y_low)
    x_high, y_high = number(f"{name} x", x_high), number(f"{name} y", y_high)
    if x_high == x_low:
        raise MeasureError(f"{name}: both points at x = {x_low:g}")
    return (y_high - y_low) / (x_high - x_low)


def resistance(name, v_low, i_low, v_high, i_high):
    """Small-signal resistance from two operating points of one port."""
    conductance = slope(name, v_low, i_low, v_high, i_high)
    if not conductance > 0.0:
        raise MeasureError(f"{name}: port conductance {conductance:g} S is not positive")
    return 1.0 / conductance


def pair_current(v_d, gm, i_tail):
    """Difference current of a square-law pair with balance g_m gm."""
    v_lim = math.sqrt(2.0) * i_tail / gm
    if v_d >= v_lim:
        return i_tail
    if v_d <= -v_lim:
        return -i_tail
    u = gm * v_d / (2.0 * i_tail)
    return gm * v_d * math.sqrt(1.0 - u * u)


def balance_gm(g_secant, v_low, v_high, i_tail):
    """Balance g_m whose pair law gives g_secant between v_low and v_high."""
    g_secant = number("g_m secant", g_secant)
    i_tail = number("tail current", i_tail)
    if g_secant <= 0.0 or i_tail <= 0.0:
        raise MeasureError(f"g_m {g_secant:g} S or tail {i_tail:g} A is not positive")

    def secant(gm):
        return slope("pair law", v_low, pair_current(v_low, gm, i_tail),
                     v_high, pair_current(v_high, gm, i_tail))

    low, high = 0.5 * g_secant, 2.0 * g_secant
    if not secant(low) < g_secant < secant(high):
        raise MeasureError(f"g_m {g_secant:g} S at {v_low:g} V to {v_high:g} V "
                           f"is outside the pair law with {i_tail:g} A")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if secant(middle) < g_secant:
            low = middle
        else:
            high = middle
        if high - low < 1e-12 * g_secant:
            break
    return 0.5 * (low + high)


def tail_line(tails, reference):
    """(i_unit, n_zero) of I_tail = i_unit (n_zero + code) through the measured codes.

    The reference code must lie within a quarter unit of the line through the
    others, or a level shifter held the wrong state.
    """
    codes = sorted(tails)
    if len(codes) < 3 or reference not in tails:
        raise MeasureError(f"tail line needs the reference and two more codes, got {codes}")
    others = [code for code in codes if code != reference]
    low, high = others[0], others[-1]
    i_low, i_high = number(f"tail {low}", tails[low]), number(f"tail {high}", tails[high])
    i_unit = (i_high - i_low) / (high - low)
    if not i_unit > 0.0:
        raise MeasureError(f"tail falls from code {low} to code {high}")
    n_zero = i_low / i_unit - low
    error = (number("reference tail", tails[reference]) - i_unit * (n_zero + reference)) / i_unit
    if abs(error) > 0.25:
        raise MeasureError(f"tail at code {reference} is {error:+.2f} units off the line")
    return i_unit, n_zero


def gm_law(tails, gms, reference):
    """(gm_ref, i_ref, exponent) of g_m = gm_ref (I_tail/i_ref)^exponent.

    The law passes exactly through the reference code, and the exponent is the
    least-squares fit of the other codes in log-log.
    """
    if reference not in tails or reference not in gms:
        raise MeasureError(f"reference code {reference} was not measured")
    i_ref = number("reference tail", tails[reference])
    gm_ref = number("reference g_m", gms[reference])
    if i_ref <= 0.0 or gm_ref <= 0.0:
        raise MeasureError("reference tail or g_m is not positive")
    x, y = [], []
    for code in tails:
        if code == reference:
            continue
        tail, gm = number(f"tail {code}", tails[code]), number(f"g_m {code}", gms[code])
        if tail <= 0.0 or gm <= 0.0:
            raise MeasureError(f"tail or g_m of code {code} is not positive")
        x.append(math.log(tail / i_ref))
        y.append(math.log(gm / gm_ref))
    denominator = sum(value * value for value in x)
    if denominator == 0.0:
        raise MeasureError("no tail differs from the reference")
    exponent = sum(a * b for a, b in zip(x, y)) / denominator
    if not 0.0 <= exponent <= 1.0:
        raise MeasureError(f"g_m exponent {exponent:.3f} is outside 0 to 1")
    return gm_ref, i_ref, exponent


def pole_zero(freq, ratio):
    """(tau_z, tau_p) of (1 + s tau_z)/(1 + s tau_p) fitted to ratio = H(f)/H(0).

    With ratio = x + jy at w, ratio (1 + jw tau_p) = 1 + jw tau_z splits into
    w y tau_p = x - 1 and w tau_z - w x tau_p = y, which are linear in the two
    time constants and are solved in the least-squares sense over freq.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq.ndim != 1 or freq.size < 1 or freq.size != ratio.size:
        raise MeasureError("pole and zero fit needs one ratio for every frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(ratio))) or np.any(freq <= 0):
        raise MeasureError("pole and zero fit got a non-finite ratio or frequency")
    rows, rhs = [], []
    for f, r in zip(freq, ratio):
        w = 2.0 * math.pi * f
        rows += [[0.0, w * r.imag], [w, -w * r.real]]
        rhs += [r.real - 1.0, r.imag]
    # Scaled to nanoseconds, so both columns are of similar size.
    matrix = np.array(rows) * 1e-9
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(rhs), rcond=None)
    if rank < 2:
        raise MeasureError("pole and zero cannot be told apart from a flat phase")
    tau_z, tau_p = solution * 1e-9
    if tau_p < 0.0:
        raise MeasureError(f"copy pole in the right half plane (tau_p = {tau_p:g} s)")
    return float(tau_z), float(tau_p)


def capacitance(freq, admittance):
    """Capacitance of a node from its admittance at one frequency."""
    freq = number("frequency", freq)
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasureError("admittance is not finite")
    value = admittance.imag / (2.0 * math.pi * freq)
    if value < 0.0:
        raise MeasureError(f"node capacitance {value:g} F at {freq:g} Hz is negative")
    return value


def read_point(path, names):
    """Values of one operating point written by wrdata after op."""
    try:
        table = read_wrdata(path, names)
    except MeasureError as error:
        raise fixture.BenchError(str(error)) from None
    return {name.lower(): number(name, table[name][0]) for name in names}


def read_steps(path, names, scale, expected):
    """Rows of a three-point DC sweep: below, at and above the DC level."""
    try:
        table = read_wrdata(path, [scale, *names])
    except MeasureError as error:
        raise fixture.BenchError(str(error)) from None
    values = table[scale]
    if values.size != 3 or not np.allclose(values, expected, rtol=1e-6, atol=1e-12):
        raise fixture.BenchError(f"{path}: sweep at {values} where {expected} was run")
    return [{name.lower(): number(name, table[name][row]) for name in names} for row in range(3)]


def read_sweep(path, names):
    try:
        table = read_wrdata(path, ["frequency", *names])
    except MeasureError as error:
        raise fixture.BenchError(str(error)) from None
    return {name.lower(): table[name] for name in ["frequency", *names]}


def at_frequency(sweep, name, freq):
    """Value of a sweep vector at one of its own frequencies."""
    index = np.flatnonzero(np.isclose(sweep["frequency"], freq, rtol=1e-6))
    if index.size != 1:
        raise fixture.BenchError(f"the sweep holds no point at {freq:g} Hz")
    return complex(sweep[name][index[0]])


# ==============================================================================
# Assembly wiring
# ==============================================================================

def instance_ports(text, instance):
    """Port-to-net map and cell of one CCTA instance of the assembly."""
    _, _, nets, cell = fixture.instance_nets(text, instance)
    if cell not in CCTA_CELLS:
        raise fixture.BenchError(f"{instance} is a {cell}, not a CCTA")
    names = fixture.CELL_PORTS[cell]
    if len(nets) != len(names):
        raise fixture.BenchError(f"{instance} has {len(nets)} nets for {len(names)} ports")
    return dict(zip(names, nets)), cell


def top(net):
    return TOP_NETS.get(net, f"xdut.{net}")


def biquad_state(corner):
    """DC levels, X currents and BP response of the transistor biquad at the reset code."""
    text = fixture.PILOT_BPF.text()
    ports = {instance: instance_ports(text, instance)[0] for instance in INSTANCES}
    meter = {instance: f"am_{instance.lower()}" for instance in INSTANCES}
    lines = "".join(f"V{meter[i]} {ports[i]['x']} {meter[i]} 0\n" for i in INSTANCES)
    path, _ = fixture.variant(corner, "xmeters", {(i, "x"): meter[i] for i in INSTANCES},
                          inside="* X ammeters\n" + lines)

    nets = sorted({ports[i][p] for i in INSTANCES for p in SIGNAL_PORTS + ("vref",)}
                  - set(SUPPLIES))
    probes = [f"v({top(net)})" for net in nets]
    currents = [f"i(v.xdut.v{meter[i]})" for i in INSTANCES]
    tag = "biquad"
    deck = "* pilot_bpf transistor biquad at the reset code\n" + fixture.deck(
        corner, code=fixture.RESET_CODE, nodeset=fixture.nodeset(corner, fixture.RESET_CODE),
        path=path) + fixture.control(
        *fixture.state_commands(tag),
        "op",
        f"wrdata {tag}_levels.txt " + " ".join(probes + currents),
        "ac dec 40 1 100meg",
        f"wrdata {tag}_ac.txt i(vlbp)")
    fixture.run(corner, tag, deck)
    state = fixture.check_state(corner, tag)
    point = read_point(corner.folder / f"{tag}_levels.txt", probes + currents)
    levels = {net: point[probe] for net, probe in zip(nets, probes)}
    levels["vss"] = 0.0
    levels["vdd"] = corner.vdd
    x_current = {i: point[current] for i, current in zip(INSTANCES, currents)}
    bp = read_sweep(corner.folder / f"{tag}_ac.txt", ["i(vlbp)"])
    return {"levels": levels, "x_current": x_current, "bp": bp, "state": state}


# ==============================================================================
# Block testbench
# ==============================================================================

def seed_values(corner, code):
    """Node voltages of the transistor biquad's seed, moved to another code.

    Only the reset code is settled by a transient. The latch and unit nodes of
    a bit that differs there are taken from a bit that already has the wanted
    value, so one transient seeds every code.
    """
    values = {}
    for line in fixture.nodeset(corner, fixture.RESET_CODE).read_text().splitlines():
        for entry in line.split()[1:]:
            node, _, value = entry[2:].partition(")=")
            values[node] = value
    wanted, settled = fixture.code_bits(code), fixture.code_bits(fixture.RESET_CODE)
    moved = {}
    for node, value in values.items():
        match = fixture.BIT_NODE.search(node)
        if match:
            group = next(index for index in range(1, 5) if match.group(index) is not None)
            bit = int(match.group(group))
            if wanted[bit] != settled[bit]:
                donors = [other for other in range(4) if settled[other] == wanted[bit]]
                if not donors:
                    raise fixture.BenchError(f"the reset code holds no bit at {wanted[bit]}")
                position = match.start(group)
                value = values[node[:position] + str(donors[0]) + node[position + 1:]]
        moved[node] = value
    return moved


def write_nodeset(path, values):
    entries = [f"v({node})={value}" for node, value in values.items()]
    path.write_text("".join(f".nodeset {' '.join(entries[i:i + 6])}\n"
                            for i in range(0, len(entries), 6)))
    return path


def block_nodeset(corner, instance, text, code):
    """Seed of one block deck, renamed from the seed of the transistor biquad."""
    ports, _ = instance_ports(text, instance)
    nets = set(ports.values())
    for name in ("Xbias", "Xdac"):
        nets |= set(fixture.instance_nets(text, name)[2])
    inside = f"xdut.{instance.lower()}."
    renamed = {}
    for node, value in seed_values(corner, code).items():
        if node.startswith(inside):
            node = "xdut." + node[len(inside):]
        elif node.startswith("xdut.xbias.") or node.startswith("xdut.xdac."):
            node = node[len("xdut."):]
        else:
            net = node[len("xdut."):] if node.startswith("xdut.") else node
            if "." in net or net not in nets or net in SUPPLIES:
                continue
            node = net
        renamed[node] = value
    return write_nodeset(corner.folder / f"nodeset_{instance.lower()}_c{code}.inc", renamed)


def block_deck(corner, instance, levels, x_current, text, code, seed=None):
    """Deck of one instance at one code, wired as the assembly wires it.

    Every signal port is reached through an ammeter. The Z steps are run at
    every code, the X and port steps and the AC runs at the reset code only.
    seed replaces the seed moved from the transistor biquad. Returns the deck,
    the table file of each point or sweep, the vectors of every point and the
    wiring that the fit needs.
    """
    ports, cell = instance_ports(text, instance)
    tag = f"block_{instance.lower()}_c{code}"
    lines = [f"* pilot_bpf block testbench of {instance} at code {code}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {seed or block_nodeset(corner, instance, text, code)}",
             "",
             "* A 10 mV step at 10 GOhm moves the Z current by 1 pA, so the current",
             "* tolerance sits three decades lower. At 1e-16 A the fast corner took",
             "* ten times as long and fell back to gmin stepping.",
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
             "",
             "Vdd    vdd    0  {vdd}",
             "Vss    vss    0  0",
             "Vddd   vdd_d  0  {vddd}",
             "Ven    en     0  {vddd}"]
    for bit, level in enumerate(fixture.code_bits(code)):
        lines += [f"Vc{bit}    cs{bit}    0  dc {level * corner.vddd:g}",
                  f"Rc{bit}    cs{bit}    code{bit}  1k"]
    for name in ("Xbias", "Xdac"):
        _, _, nets, block = fixture.instance_nets(text, name)
        lines.append(f"{name}  " + " ".join(nets) + f"  {block}")

    # ---- other tails ---------------------------------------------------------
    tails = {instance_ports(text, other)[0]["itail"] for other in INSTANCES if other != instance}
    for index, net in enumerate(sorted(tails - {ports["itail"]})):
        lines.append(f"XMload{index}  {net} {net} vdd vdd  {TAIL_LOAD}")

    # ---- device under test ---------------------------------------------------
    nets = [f"dut_{port}" if port in METERED else ports[port] for port in fixture.CELL_PORTS[cell]]
    lines.append("Xdut   " + " ".join(nets) + f"  {cell}")
    for port in METERED:
        lines.append(f"Vam_{port}  {ports[port]}  dut_{port}  dc 0 ac 0")

    # ---- drives --------------------------------------------------------------
    x_net, y_net = ports["x"], ports["y"]
    if x_net in SUPPLIES:
        raise fixture.BenchError(f"{instance}: X is wired to {x_net}")
    lines.append(f"Ix     0  {x_net}  dc {x_current:.9g} ac 0")
    held = []
    for port in ("z",) + OUTPUTS:
        net = ports[port]
        if net in SUPPLIES or net in held:
            continue
        if net in (x_net, y_net):
            raise fixture.BenchError(f"{instance}: {port} shares net {net} with X or Y")
        if net not in levels:
            raise fixture.BenchError(f"{instance}: no DC level for net {net}")
        held.append(net)
        lines.append(f"Vh_{net}  {net}  0  dc {levels[net]:.9g} ac 0")
    if ports["z"] not in held:
        raise fixture.BenchError(f"{instance}: Z is wired to {ports['z']}")

    vectors = ([f"i(vam_{port})" for port in METERED] + [f"i(vh_{net})" for net in held]
               + [f"v(dut_{port})" for port in METERED])
    for net in (ports["zr"], ports["vref"], "vdd"):
        if f"v({net})" not in vectors and net != "vss":
            vectors.append(f"v({net})")

    # Each step is a three-point DC sweep, so only its first point is solved
    # from the seed. Separate ops at code 0 of the fast corner lost Newton on
    # the second point.
    commands = ["optran 1 1 1 0 1u 0"]
    tables = {}

    def steps(name, source, level, step):
        file = f"{tag}_{name}.txt"
        points = (level - step, level, level + step)
        scale = "i-sweep" if source == "ix" else "v-sweep"
        tables[name] = (file, scale, points)
        return [f"dc {source} {points[0]:.9g} {points[2]:.9g} {step:.9g}",
                f"wrdata {file} " + " ".join(vectors)]

    z_source, z_level = f"vh_{ports['z']}", levels[ports["z"]]
    wiring = {"ports": ports, "x_net": x_net, "z_source": z_source,
              "shared": [port for port in SIGNAL_PORTS if port != "z" and ports[port] == ports["z"]]}
    wiring["z_vectors"] = list(dict.fromkeys(
        [f"v({ports['z']})", f"v({ports['zr']})", f"i({z_source})", "i(vam_op1)"]
        + [f"i(vam_{port})" for port in wiring["shared"]]))

    # ---- Z steps -------------------------------------------------------------
    commands += steps(f"c{code}_z", z_source, z_level, STEP_V)
    if code != fixture.RESET_CODE:
        return "\n".join(lines) + "\n" + fixture.control(*commands), tables, vectors, wiring

    # ---- X and port steps ----------------------------------------------------
    commands += steps("x", "ix", x_current, STEP_X)
    for port in ("y",) + OUTPUTS:
        commands += steps(port, f"vam_{port}", 0.0, STEP_V)

    # ---- AC ------------------------------------------------------------------
    for name in ("ac_x", "ac_xhf", "ac_z") + tuple(f"ac_{port}" for port in ("y",) + OUTPUTS):
        tables[name] = (f"{tag}_{name}.txt", "frequency", None)
    commands += ["alter @ix[acmag] = 1",
                 f"ac lin {len(COPY_HZ)} {COPY_HZ[0]:g} {COPY_HZ[-1]:g}",
                 f"wrdata {tables['ac_x'][0]} v({x_net}) i(vam_z)",
                 f"ac lin 1 {X_NODE_HZ:g} {X_NODE_HZ:g}",
                 f"wrdata {tables['ac_xhf'][0]} v({x_net})",
                 "alter @ix[acmag] = 0",
                 f"alter @{z_source}[acmag] = 1",
                 f"ac lin {len(COPY_HZ)} {COPY_HZ[0]:g} {COPY_HZ[-1]:g}",
                 f"wrdata {tables['ac_z'][0]} " + " ".join(wiring["z_vectors"]),
                 f"alter @{z_source}[acmag] = 0"]
    for port in ("y",) + OUTPUTS:
        commands += [f"alter @vam_{port}[acmag] = 1",
                     f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}",
                     f"wrdata {tables[f'ac_{port}'][0]} v(dut_{port}) i(vam_{port})",
                     f"alter @vam_{port}[acmag] = 0"]
    return "\n".join(lines) + "\n" + fixture.control(*commands), tables, vectors, wiring


def read_block(corner, tables, vectors, wiring):
    """Tables of one block run as named operating points and AC sweeps."""
    points, sweeps = {}, {}
    names = {"x": ("xlow", None, "xhigh"), **{port: (f"{port}_minus", None, f"{port}_plus")
                                               for port in ("y",) + OUTPUTS}}
    for code in CODES:
        names[f"c{code}_z"] = (f"c{code}_zlow", f"c{code}_mid", f"c{code}_zhigh")
    for name, (file, scale, expected) in tables.items():
        if name.startswith("ac_"):
            continue
        for point, row in zip(names[name], read_steps(corner.folder / file, vectors, scale, expected)):
            if point:
                points[point] = row

    def sweep(name, vectors):
        return read_sweep(corner.folder / tables[name][0], vectors)

    sweeps["x"] = sweep("ac_x", [f"v({wiring['x_net']})", "i(vam_z)"])
    sweeps["xhf"] = sweep("ac_xhf", [f"v({wiring['x_net']})"])
    sweeps["z"] = sweep("ac_z", wiring["z_vectors"])
    for port in ("y",) + OUTPUTS:
        sweeps[port] = sweep(f"ac_{port}", [f"v(dut_{port})", f"i(vam_{port})"])
    return points, sweeps


# ==============================================================================
# Parameters of one instance
# ==============================================================================

def fit_instance(points, sweeps, wiring):
    """Model parameters and figures of one instance from its block testbench."""
    ports = wiring["ports"]
    zr, vref = f"v({ports['zr']})", f"v({ports['vref']})"

    def pushed(point, port):
        return -point[f"i(vam_{port})"]

    def v_d(point):
        return point[zr] - point[vref]

    # ---- port resistances ----------------------------------------------------
    r_out = {}
    for port in OUTPUTS:
        plus, minus = points[f"{port}_plus"], points[f"{port}_minus"]
        r_out[port] = resistance(f"R of {port}", minus[f"v(dut_{port})"], minus[f"i(vam_{port})"],
                                 plus[f"v(dut_{port})"], plus[f"i(vam_{port})"])
    plus, minus = points["y_plus"], points["y_minus"]
    g_y = slope("R_Y", minus["v(dut_y)"], minus["i(vam_y)"], plus["v(dut_y)"], plus["i(vam_y)"])
    # The gate of the error amplifier draws no DC current in the kit's
    # models, so R_Y is held at a ceiling rather than read from noise.
    r_y = R_Y_MAX if g_y <= 1.0 / R_Y_MAX else 1.0 / g_y

    def law_step(high, low, port):
        """Change of the pair current at one output, its own port's load removed."""
        change = pushed(high, port) - pushed(low, port)
        moved = high[f"v(dut_{port})"] - low[f"v(dut_{port})"]
        return change + moved / r_out[port]

    # ---- Z node and g_m at each code -----------------------------------------
    r_z, g_secant, g_balance, tails = {}, {}, {}, {}
    for code in CODES:
        high, low, mid = points[f"c{code}_zhigh"], points[f"c{code}_zlow"], points[f"c{code}_mid"]
        r_z[code] = resistance(f"R_Z at code {code}", low["v(dut_z)"], low["i(vam_z)"],
                               high["v(dut_z)"], high["i(vam_z)"])
        g_secant[code] = slope(f"g_m at code {code}", v_d(low), 0.0, v_d(high),
                               law_step(high, low, "op1"))
        tails[code] = -mid["i(vam_itail)"]
        g_balance[code] = balance_gm(g_secant[code], v_d(low), v_d(high), tails[code])
    i_unit, n_zero = tail_line(tails, fixture.RESET_CODE)
    line = {code: i_unit * (n_zero + code) for code in CODES}
    gm_ref, i_ref, gm_exp = gm_law(line, g_balance, fixture.RESET_CODE)

    reset = fixture.RESET_CODE
    high, low, mid = points[f"c{reset}_zhigh"], points[f"c{reset}_zlow"], points[f"c{reset}_mid"]
    op1_step = law_step(high, low, "op1")
    k_op2 = law_step(high, low, "op2") / op1_step
    k_on1 = -law_step(high, low, "on1") / op1_step

    # ---- X port and copy -----------------------------------------------------
    high, low = points["xhigh"], points["xlow"]
    copy_gain = slope("copy gain", low["i(vam_x)"], -low["i(vam_z)"],
                      high["i(vam_x)"], -high["i(vam_z)"])
    r_x_dc = resistance("R_X at DC", low["v(dut_x)"], low["i(vam_x)"],
                        high["v(dut_x)"], high["i(vam_x)"])
    x_node = f"v({wiring['x_net']})"
    z_x = at_frequency(sweeps["x"], x_node, NODE_HZ)
    r_x = z_x.real
    if not r_x > 0.0:
        raise MeasureError(f"R_X at {NODE_HZ:g} Hz is {r_x:g} Ohm")
    c_x = capacitance(X_NODE_HZ, 1.0 / at_frequency(sweeps["xhf"], x_node, X_NODE_HZ))

    # The model copies only the current in R_X, so the share that its C_X
    # takes from the source is put back before the fit.
    freq = np.array(COPY_HZ)
    transfer = np.array([-at_frequency(sweeps["x"], "i(vam_z)", f) for f in COPY_HZ])
    ratio = transfer / copy_gain * (1.0 + 2j * math.pi * freq * r_x * c_x)
    tau_z, tau_p = pole_zero(freq, ratio)
    s_node = 2j * math.pi * NODE_HZ
    lag = -np.angle((1 + s_node * tau_z) / (1 + s_node * tau_p))

    # ---- pair to outputs -----------------------------------------------------
    sweep = sweeps["z"]
    transfer = np.array([-at_frequency(sweep, "i(vam_op1)", f) / at_frequency(sweep, zr, f)
                         for f in COPY_HZ])
    tau_gz, tau_gp = pole_zero(freq, transfer / g_secant[reset])
    pair_lag = -np.angle((1 + s_node * tau_gz) / (1 + s_node * tau_gp))

    # ---- node capacitances ---------------------------------------------------
    into_net = -at_frequency(sweep, f"i({wiring['z_source']})", NODE_HZ)
    into_z = into_net - sum(at_frequency(sweep, f"i(vam_{port})", NODE_HZ)
                            for port in wiring["shared"])
    c_z = capacitance(NODE_HZ, into_z / at_frequency(sweep, f"v({ports['z']})", NODE_HZ))
    c_port = {port: capacitance(NODE_HZ, sweeps[port][f"i(vam_{port})"][0]
                                / sweeps[port][f"v(dut_{port})"][0])
              for port in ("y",) + OUTPUTS}

    # ---- offsets at the DC level ---------------------------------------------
    s_z = math.copysign(1.0, copy_gain)
    k_z = abs(copy_gain)
    i_x0 = mid["i(vam_x)"]
    i_z0 = -mid["i(vam_z)"] - s_z * k_z * i_x0 + mid["v(dut_z)"] / r_z[reset]
    law = pair_current(v_d(mid), gm_ref, i_ref)
    gain = {"op1": 1.0, "op2": k_op2, "on1": -k_on1}
    offset = {port: pushed(mid, port) - gain[port] * law + mid[f"v(dut_{port})"] / r_out[port]
              for port in OUTPUTS}
    v_tail = mid["v(vdd)"] - mid["v(dut_itail)"] - tails[reset] * R_TAIL

    params = {
        "r_x": r_x, "c_x": c_x, "r_y": r_y, "c_y": c_port["y"],
        "s_z": s_z, "k_z": k_z, "tau_p": tau_p, "tau_z": tau_z, "i_z0": i_z0,
        "r_z": r_z[reset], "c_z": c_z,
        "gm_ref": gm_ref, "i_ref": i_ref, "gm_exp": gm_exp, "tau_gp": tau_gp, "tau_gz": tau_gz,
        "k_op2": k_op2, "k_on1": k_on1,
        "i_op1_0": offset["op1"], "i_op2_0": offset["op2"], "i_on1_0": offset["on1"],
        "r_op1": r_out["op1"], "r_op2": r_out["op2"], "r_on1": r_out["on1"],
        "c_op1": c_port["op1"], "c_op2": c_port["op2"], "c_on1": c_port["on1"],
        "i_tail": i_ref, "v_tail": v_tail, "r_tail": R_TAIL,
    }
    figures = {
        "gm": g_secant[reset], "rz": r_z[reset], "gm_rz": g_secant[reset] * r_z[reset],
        "gm_rz_min": min(g_secant[code] * r_z[code] for code in CODES),
        "rx_dc": r_x_dc, "copy_lag_mrad": 1e3 * lag, "pair_lag_mrad": 1e3 * pair_lag,
        "v_d": v_d(mid), "i_unit": i_unit, "n_zero": n_zero,
        **{f"gm_code{code}": g_balance[code] for code in CODES},
        **{f"tail_code{code}": tails[code] for code in CODES},
    }
    return params, figures


def settled_seed(corner, name, deck):
    """Seed from a transient operating point of a block deck that Newton lost."""
    head = deck.split(".control")[0]
    table = corner.folder / f"{name}_settled.txt"
    fixture.run_permissive(corner, f"{name}_settle", head + fixture.control(
        "optran 1 1 1 2n 6u 3u", "op", f"print all > {table.name}"))
    if not table.exists():
        raise fixture.BenchError(f"{name}: no transient operating point to seed it")
    values = fixture.node_values(table)
    return write_nodeset(corner.folder / f"{name}_settled.inc",
                         {node: f"{value:.9g}" for node, value in values.items()})


def extract(corner, state):
    """Parameters of every instance, written to the run folder as JSON."""
    text = fixture.PILOT_BPF.text()
    params, figures = {}, {}
    for instance in INSTANCES:
        tables = {}
        for code in CODES:
            name = f"block_{instance.lower()}_c{code}"
            arguments = (corner, instance, state["levels"], state["x_current"][instance], text, code)
            deck, written, vectors, wiring = block_deck(*arguments)
            # The seed moved from code 6 can leave Newton short of the state at
            # codes 0 and 15 (U3 at ss, -40 C, bcs), so such a deck is run once
            # more from a transient operating point of its own.
            try:
                fixture.run(corner, name, deck)
            except fixture.BenchError:
                seed = settled_seed(corner, name, deck)
                deck, written, vectors, wiring = block_deck(*arguments, seed=seed)
                fixture.run(corner, name, deck)
            tables.update(written)
        points, sweeps = read_block(corner, tables, vectors, wiring)
        try:
            params[instance], figures[instance] = fit_instance(points, sweeps, wiring)
        except MeasureError as error:
            raise fixture.BenchError(f"{instance}: {error}") from None
    (corner.folder / PARAMS_FILE).write_text(json.dumps(
        {"corner": corner.name, "params": params, "figures": figures}, indent=2) + "\n")
    return params, figures


if __name__ == "__main__":
    def body(corner):
        params, _ = extract(corner, biquad_state(corner))
        for instance, values in params.items():
            for name, value in values.items():
                fixture.say(f"{instance.lower()}_{name}", value)
    fixture.main(body)
