# ==============================================================================
# spice_netlist.py  Yosys netlist of tune_reg to a SPICE subcircuit
# ==============================================================================
"""Write the synthesised tune_reg as a SPICE subcircuit on the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "tune_reg"
SUPPLIES = {"VDD": "vdd_d", "VSS": "vss"}

# Subcircuit ports, in order, and the bus bits behind each signal port.
PORTS = ["vdd_d", "vss", "clk", "rst_n", "load", "d0", "d1", "d2", "d3",
         "code0", "code1", "code2", "code3"]
BUSES = {"clk": 1, "rst_n": 1, "load": 1, "d": 4, "code": 4}


class NetlistError(Exception):
    pass


def cell_pins(text):
    """Pin order of every subcircuit in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError("no .subckt in the cell library")
    return pins


def port_nets(ports):
    """Net name of every port bit, with the bus index appended to wide ports."""
    if set(ports) != set(BUSES):
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(BUSES)}")
    names = {}
    for port, width in BUSES.items():
        bits = ports[port]["bits"]
        if len(bits) != width:
            raise NetlistError(f"port {port} has {len(bits)} bits, not {width}")
        for index, bit in enumerate(bits):
            name = port if width == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to a constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            names[bit] = name
    return names


def convert(design, library):
    """SPICE text of the top module of a Yosys JSON netlist."""
    try:
        module = design["modules"][TOP]
    except KeyError:
        raise NetlistError(f"module {TOP} is not in the netlist") from None
    nets = port_nets(module["ports"])
    driven = set()
    lines = []

    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {name} of type {kind} is not in the cell library")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        instance = f"X{index}_{kind.removeprefix('sg13g2_')}"
        known = set(library[kind]) - set(SUPPLIES)
        extra = set(connections) - known
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} are not on {kind}")
        row = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                row.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin) != "output":
                    raise NetlistError(f"{name}: input {pin} of {kind} is open")
                row.append(f"nc_{instance}_{pin}".lower())
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{name}: pin {pin} is tied to {bits}")
            row.append(nets.get(bits[0], f"n{bits[0]}"))
            if directions.get(pin) == "output":
                driven.add(bits[0])
        lines.append(f"{instance:<20} " + " ".join(row) + f"  {kind}")

    undriven = [net for bit, net in nets.items() if net.startswith("code") and bit not in driven]
    if undriven:
        raise NetlistError(f"outputs {undriven} are driven by no cell")
    if not lines:
        raise NetlistError("the netlist has no cells")

    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {TOP}.spice  Synthesised tuning register on sg13g2 standard cells",
        rule,
        "",
        f".subckt {TOP} " + " ".join(PORTS),
        "",
        *lines,
        "",
        ".ends",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("library", type=Path, help="standard-cell SPICE library")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        design = json.loads(arguments.netlist.read_text())
        library = cell_pins(arguments.library.read_text())
        text = convert(design, library)
    except (OSError, ValueError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
