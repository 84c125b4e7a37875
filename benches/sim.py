# ==============================================================================
# sim.py  Testbench fixture, ngspice runs and the running-state check
# ==============================================================================
"""Shared parts of the pilot_bpf testbenches run under signoff."""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

RESET_CODE = 6
ASSEMBLY = ROOT / "spice" / "pilot_bpf.spice"
REGISTER = ROOT / "build" / "logic" / "tune_reg.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_SECONDS = 1800
# ngspice runs of one bench side by side, each on one thread. signoff runs
# several benches at once as well, so this mostly shortens the end of a
# stage, where few benches are left. PILOT_BPF_WORKERS lowers it where other
# runs share the machine.
WORKERS = int(os.environ.get("PILOT_BPF_WORKERS", "4"))
_LOCK = threading.Lock()

# ---- running-state limits ----------------------------------------------------
BIAS_DROP_RANGE = (0.05, 0.40)     # V across the beta-multiplier resistor
TAIL_VDS_MIN = 0.30                # V, PMOS tail of every transconductor
Z_DRIFT_MAX = 0.005                # V over the drift transient
SUPPLY_RANGE = (150e-6, 1.2e-3)    # A from vdd, dead bias to runaway
Z_NODES = ("xdut.z1", "xdut.z2", "xdut.z3")
OUTPUT_METERS = ("i(vlhp)", "i(vlbp)", "i(vllp)")
TAIL_NODES = ("xdut.xu1.gt", "xdut.xu2.gt", "xdut.xu3.gt")

# Log lines that mean the operating point is not a plain DC solution, or that
# an analysis did not finish.
BAD_LOG = re.compile(
    r"(transient op|timestep too small|singular matrix|error|failed|"
    r"no such vector|not a valid|nan)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class Corner:
    """Corner and files handed over by signoff in the environment."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
        except KeyError as missing:
            raise BenchError(f"signoff variable {missing} is not set; run under signoff") from None
        self.temp = os.environ.get("SIGNOFF_TEMP", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def code_bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(4)]


# ---- fixture -----------------------------------------------------------------

def fixture(corner, code=RESET_CODE, idc=2e-6, iac=1.0, tone=None,
            assembly=ASSEMBLY, nodeset=None, extra="", options="", load=None,
            enable=None, photo_supply="vdd"):
    """Deck body: supplies, code drivers, photodiode, loads and the IP.

    tone is (amplitude, frequency) for a sine photocurrent in transient runs.
    load is (time, code) for a run in which the synthesised tune_reg drives
    the code pins: it starts in reset, and one rising clock edge at that time
    loads the code. enable is the source of the en pin (high by default).
    photo_supply is the net of the photodiode's cathode; a net other than vdd
    gets its own source, so that the IP's own vdd pin current can be read.
    """
    lines = [
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {assembly}",
    ]
    if nodeset:
        lines.append(f".include {nodeset}")
    if load:
        for path in (STDCELLS, REGISTER):
            if not path.exists():
                raise BenchError(f"{path} is missing; run make logic")
            lines.append(f".include {path}")
    lines += [
        f".option reltol=1e-4 method=gear {options}".rstrip(),
        "",
        "* supplies",
        "Vdd    vdd   0  {vdd}",
        "Vddd   vddd  0  {vddd}",
        "",
    ]
    lines += register_lines(corner, *load) if load else pin_lines(corner, code)
    lines += ["* enable pin",
              f"Ven    sen   0  {enable or 'dc ' + format(corner.vddd, 'g')}",
              "Ren    sen   en  1k",
              "Cen    en    0  20f"]
    if photo_supply != "vdd":
        lines += ["", "* photodiode supply, apart from the IP's vdd pin",
                  f"Vpd    {photo_supply}  0  {{vdd}}"]
    if tone:
        amplitude, frequency = tone
        photo = f"dc {idc:g} sin({idc:g} {amplitude:g} {frequency:g})"
    else:
        photo = f"dc {idc:g} ac {iac:g}"
    lines += [
        "",
        "* photodiode, cathode at vdd",
        f"Ipd    {photo_supply}   iin  {photo}",
        f"Cpd    {photo_supply}   iin  2p",
        f"Rpd    {photo_supply}   iin  100meg",
        "",
        "Xdut   vdd 0 vddd iin hp bp lp code0 code1 code2 code3 en  pilot_bpf",
        "",
        "* next-stage loads",
    ]
    for out in ("hp", "bp", "lp"):
        lines += [f"Rl{out}  {out}  l{out}  1k",
                  f"Cl{out}  {out}  l{out}  0.5p",
                  f"Vl{out}  l{out}  0  1.5"]
    lines.append(extra)
    return "\n".join(lines) + "\n"


def pin_lines(corner, code):
    """Code pins at DC, 1.2 V logic through 1 kOhm with 20 fF of wire."""
    lines = ["* code pins"]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"Vc{bit}    cs{bit}   0  dc {level * corner.vddd:g}",
                  f"Rc{bit}    cs{bit}   code{bit}  1k",
                  f"Cc{bit}    code{bit} 0  20f"]
    return lines


def register_lines(corner, time, code):
    """tune_reg on the code pins, with its inputs through 1 kOhm and 0.2 ns edges."""
    high = f"{corner.vddd:g}"
    release = time - 50e-9
    lines = ["* tune_reg in reset until 50 ns before one clock edge that loads the code",
             f"Vclk   sclk  0  pwl(0 0 {time:g} 0 {time + 0.2e-9:g} {high} "
             f"{time + 10e-9:g} {high} {time + 10.2e-9:g} 0)",
             f"Vrst   srst  0  pwl(0 0 {release:g} 0 {release + 0.2e-9:g} {high})",
             f"Vload  sload 0  dc {high}",
             "Rclk   sclk  clk    1k",
             "Rrst   srst  rst_n  1k",
             "Rload  sload load   1k"]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"Vd{bit}    sd{bit}   0  dc {level * corner.vddd:g}",
                  f"Rd{bit}    sd{bit}   d{bit}  1k"]
    lines.append("Xreg   vddd 0 clk rst_n load d0 d1 d2 d3 code0 code1 code2 code3  tune_reg")
    lines += [f"Cc{bit}    code{bit} 0  20f" for bit in range(4)]
    return lines


# ---- ngspice -----------------------------------------------------------------

def _ngspice(corner, name, text):
    """Write one deck into the corner folder, run it and return (log, exit code)."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    with _LOCK:
        if not init.exists():
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            shutil.copy(kit, init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


def run(corner, name, text):
    """Run one deck and return its log. Fails loudly."""
    log, code = _ngspice(corner, name, text)
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {name}.log)")
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}; see {name}.log")
    return log


def each(function, items, workers=WORKERS):
    """function over items, with up to workers ngspice runs side by side.

    Results come back in the order of items; the first failure is raised.
    """
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(items)))) as pool:
        return list(pool.map(function, items))


def control(*commands):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", *commands, ".endc", ".end", ""])


def read(corner, file, names):
    try:
        return read_wrdata(corner.folder / file, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# ---- operating point ---------------------------------------------------------

# DAC nodes that belong to one code bit. Their levels are taken from a run in
# which that bit has the wanted value, so Newton starts on the right latch side.
BIT_NODE = re.compile(r"xdut\.xdac\.(?:\w*_b(\d)|latch(\d)_\w|switch(\d)|code(\d)_b)$")


def _node_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if "#" in name or name.startswith("@") or name.startswith("v("):
            continue
        try:
            values[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable line {line!r}") from None
    if not values:
        raise BenchError(f"{path}: no node voltages")
    return values


# Settings of the transient operating point, tried in turn: the optran
# switches (initial Newton, gmin stepping, source stepping), then step, stop
# and supply ramp. Each is a different path to the same state; the first that
# finishes seeds the DC solution, which is then checked on its own. The first
# goes straight to the transient: from zero, Newton, gmin stepping and source
# stepping all fail on this circuit and took half of the seed's time (65 s
# against 124 s for the cold corner's seed, same state within 3 mV).
SEED_SETTINGS = (("0 0 0", "2n", "6u", "3u"), ("1 1 1", "2n", "6u", "3u"),
                 ("1 1 1", "1n", "5u", "2u"), ("1 1 1", "0.5n", "5u", "2u"),
                 ("1 1 1", "1n", "8u", "4u"))
_STATE_LOCKS = {}


def _settled_state(corner, code, idc, load=None):
    """Node voltages from a ramped transient operating point at one code."""
    name = f"state_c{code}_i{idc * 1e6:g}" + ("_reg" if load else "")
    with _LOCK:
        lock = _STATE_LOCKS.setdefault(name, threading.Lock())
    # Runs side by side that need the same state wait for the one that makes it.
    with lock:
        return _make_state(corner, code, idc, load, name)


def _make_state(corner, code, idc, load, name):
    table = corner.folder / f"{name}.txt"
    if table.exists():
        return _node_values(table)
    # The transient operating point is asked for here on purpose: Newton
    # alone does not find the DC state of this high-gain loop from zero.
    # Its result only seeds the .nodeset of the real DC solution.
    for attempt, (switches, step, stop, ramp) in enumerate(SEED_SETTINGS):
        text = "* pilot_bpf settled state\n" + fixture(corner, code=code, idc=idc, load=load) + control(
            f"optran {switches} {step} {stop} {ramp}", "op", f"print all > {table.name}")
        log = run_permissive(corner, f"{name}_try{attempt}", text)
        # Newton may also find the state by itself, with or without gmin steps.
        settled = "Transient op finished successfully" in log or not re.search(
            r"(error|failed|nan)", log, re.IGNORECASE)
        if settled and table.exists():
            return _node_values(table)
    raise BenchError(f"{name}: no transient operating point in {len(SEED_SETTINGS)} settings")


def run_permissive(corner, name, text):
    """Run a seeding deck, where the transient operating point is expected."""
    return _ngspice(corner, name, text)[0]


def nodeset(corner, code, idc=2e-6, load=None):
    """Write a .nodeset file for this code and return its path.

    With load, the state is taken with tune_reg in reset on the code pins, so
    its own nodes are seeded as well; code must then be the reset code.
    """
    if load and code != RESET_CODE:
        raise BenchError("tune_reg starts at the reset code")
    bits = code_bits(code)
    base_bits = code_bits(RESET_CODE)
    if bits == base_bits:
        base = flipped = _settled_state(corner, RESET_CODE, idc, load)
    else:
        base, flipped = each(lambda args: _settled_state(corner, *args),
                             [(RESET_CODE, idc, load), (RESET_CODE ^ 15, idc, None)])
    entries = []
    for node, value in base.items():
        match = BIT_NODE.search(node)
        if match:
            bit = int(next(group for group in match.groups() if group is not None))
            if bits[bit] != base_bits[bit]:
                value = flipped[node]
        elif node.startswith("code") or node.startswith("cs"):
            continue
        entries.append(f"v({node})={value:.7g}")
    path = corner.folder / (f"nodeset_c{code}_i{idc * 1e6:g}" + ("_reg" if load else "") + ".inc")
    path.write_text("".join(f".nodeset {' '.join(entries[i:i + 6])}\n"
                            for i in range(0, len(entries), 6)))
    return path


# ---- running-state check -----------------------------------------------------

def state_commands(tag):
    """Control lines that record the DC state and a drift transient."""
    probes = " ".join(f"v({node})" for node in Z_NODES + TAIL_NODES)
    return [
        "op",
        f"wrdata {tag}_op.txt {probes} v(xdut.xbias.ps) v(vdd) i(vdd) " + " ".join(OUTPUT_METERS),
        "tran 2n 1u",
        f"wrdata {tag}_drift.txt " + " ".join(f"v({node})" for node in Z_NODES),
        "destroy all",
    ]


def running_state(corner, code, nodes, tag, idc=2e-6, assembly=ASSEMBLY):
    """Own deck for the running-state check, with the input at DC only."""
    text = f"* pilot_bpf running state at code {code}\n" + fixture(
        corner, code=code, idc=idc, iac=0, nodeset=nodes, assembly=assembly) + control(
        *state_commands(tag))
    run(corner, tag, text)
    return check_state(corner, tag)


def check_state(corner, tag):
    """Fail unless the DC state is the running state. Returns its figures."""
    names = ([f"v({node})" for node in Z_NODES + TAIL_NODES] + ["v(xdut.xbias.ps)", "v(vdd)", "i(vdd)"]
             + list(OUTPUT_METERS))
    point = read(corner, f"{tag}_op.txt", names)
    value = {name: float(point[name.lower()][0]) for name in names}
    vdd = value["v(vdd)"]
    drop = vdd - value["v(xdut.xbias.ps)"]
    supply = -value["i(vdd)"]
    problems = []
    if not BIAS_DROP_RANGE[0] <= drop <= BIAS_DROP_RANGE[1]:
        problems.append(f"bias resistor drop {drop:.3f} V")
    if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
        problems.append(f"supply current {supply * 1e6:.1f} uA")
    for node in TAIL_NODES:
        vds = vdd - value[f"v({node})"]
        if vds < TAIL_VDS_MIN:
            problems.append(f"tail V_DS {vds:.3f} V at {node}")
    drift = read(corner, f"{tag}_drift.txt", [f"v({node})" for node in Z_NODES])
    worst = 0.0
    for node in Z_NODES:
        trace = drift[f"v({node})"]
        worst = max(worst, float(abs(trace - trace[0]).max()))
    if worst > Z_DRIFT_MAX:
        problems.append(f"Z node drift {worst * 1e3:.2f} mV")
    if problems:
        raise BenchError(f"{tag}: not the running state: " + "; ".join(problems))
    # Output DC is the current each pin drives into its load, positive out of the pin.
    return {"bias_drop_v": drop, "supply_ua": supply * 1e6, "z_drift_mv": worst * 1e3,
            "tail_vds_min_v": min(vdd - value[f"v({n})"] for n in TAIL_NODES),
            **{f"{meter[4:6]}_dc_ua": value[meter] * 1e6 for meter in OUTPUT_METERS}}


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say_cpu():
    """CPU time of this testbench run and of every simulator it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def main(body):
    """Run a bench body and turn any failure into a non-zero exit."""
    try:
        body(Corner())
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    say_cpu()


# ---- assembly variants -------------------------------------------------------

CCTA_PORTS = ("vdd vss y x xs z zr op1 op2 on1 itail vref vbn vcn vbp vcp "
              "bpo bpg bno bng").split()

# ccta_in adds its power-down input as a last port.
CELL_PORTS = {"ccta": CCTA_PORTS, "ccta_in": CCTA_PORTS + ["pd"]}


def instance_nets(text, instance):
    """Nets of one instance line (with its continuations) in the assembly."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == instance:
            nets = fields[1:]
            follow = index + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                nets += lines[follow][1:].split()
                follow += 1
            return index, follow, nets[:-1], nets[-1]
    raise BenchError(f"instance {instance} is not in the assembly")


def variant(corner, name, edits, inside=""):
    """Copy of the assembly with the nets at some ports renamed.

    edits maps (instance, port) to a new net. Returns the path of the copy and
    the old nets, so a bench can join old and new through its own probe.
    """
    text = ASSEMBLY.read_text()
    old = {}
    for (instance, port), new_net in edits.items():
        start, stop, nets, cell = instance_nets(text, instance)
        position = CELL_PORTS[cell].index(port)
        old[(instance, port)] = nets[position]
        nets[position] = new_net
        lines = text.splitlines()
        lines[start:stop] = [f"{instance} " + " ".join(nets) + f" {cell}"]
        text = "\n".join(lines) + "\n"
    if inside:
        head, tail = text.rsplit(".ends", 1)
        text = head + inside + ".ends" + tail
    path = corner.folder / f"{name}.spice"
    path.write_text(text)
    return path, old


def variant_bias(corner, name, inside):
    """Copy of the assembly with the bias output iref led through an ammeter."""
    text = ASSEMBLY.read_text()
    start, stop, nets, cell = instance_nets(text, "Xbias")
    nets[nets.index("iref")] = "iref_am"
    lines = text.splitlines()
    lines[start:stop] = ["Xbias " + " ".join(nets) + f" {cell}"]
    text = "\n".join(lines) + "\n"
    head, tail = text.rsplit(".ends", 1)
    path = corner.folder / f"{name}.spice"
    path.write_text(head + inside + ".ends" + tail)
    return path, {}
