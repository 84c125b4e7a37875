# ==============================================================================
# datasheet.py  Electrical and offset tables of the datasheet
# ==============================================================================
"""Rewrites the generated tables of doc/datasheet.md from one sign-off run.

    python3 doc/datasheet.py "clean-clone CI run of revision 1234abc" [RUNS]

It reads the run folder of every configuration under RUNS (RUNS defaults to build/signoff) as
`signoff run` left them, and fails on any missing row, corner or figure. The
area block alone can be written from runs of the lvs check of the four leaf
configurations:

    python3 doc/datasheet.py --area "name of the run" [RUNS]
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHEET = ROOT / "doc" / "datasheet.md"
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "slow", "fast", "cold")

CONFIGS = (("pilot_bpf", ("signoff/pilot_bpf.limits.toml", "signoff/pilot_bpf.toml")),
           ("ccta",      ("signoff/ccta.limits.toml", "signoff/ccta.toml")),
           ("ccta_in",   ("signoff/ccta_in.limits.toml", "signoff/ccta_in.toml")),
           ("bias",      ("signoff/bias.limits.toml", "signoff/bias.toml")),
           ("tune_dac",  ("signoff/tune_dac.toml",)))
LEAVES = ("ccta", "ccta_in", "bias", "tune_dac")

# What a testbench simulated beyond its transistors. signoff marks a figure
# schematic while any cell of its testbench is, so the source column is
# written here from the layout keys of the configurations.
KIND = {"thd":   "{cells}, tune_reg netlist",
        "model": "model, fitted to {cells}",
        "logic": "RTL in Icarus",
        "flow":  "routed tune_reg"}


# Testbenches that run once, with no process corner.
NO_CORNER = ("logic", "flow")


class SheetError(RuntimeError):
    pass


# ---- inputs ------------------------------------------------------------------

def rows_of(files):
    rows = []
    for name in files:
        path = ROOT / name
        if not path.exists():
            raise SheetError(f"{name} is missing")
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def configuration(config):
    return tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())


def drawn_cells(config):
    """Cells of a configuration that are simulated from their layout."""
    conf = configuration(config)
    library = conf.get("library", {})
    layouts = {cell: library.get("layout", "") for cell in library.get("cells", [])}
    for cell in conf.get("cell", []):
        if "layout" in cell:
            layouts[cell["name"]] = cell["layout"]
    return [cell for cell, layout in layouts.items() if layout]


def source(config, bench):
    """Which cells a testbench ran extracted, and which from the schematic."""
    if bench in LEAVES:
        return f"drawn {bench}"
    conf = configuration(config)
    entries = [entry for entry in conf.get("bench", []) if entry["name"] == bench]
    if not entries:
        raise SheetError(f"{config}: no testbench {bench}")
    entry = entries[0]
    drawn = drawn_cells(config)
    if "deck" in entry:
        return f"extracted {', '.join(drawn)}, schematics of the cells around it"
    cells = entry.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    schematic = [cell for cell in cells if cell not in drawn]
    if not schematic:
        text = "transistors, every leaf extracted"
    else:
        extracted = [cell for cell in cells if cell in drawn]
        text = (f"transistors, {', '.join(extracted) or 'no cell'} extracted, "
                f"{', '.join(schematic)} from the schematic")
    return KIND.get(bench, "{cells}").format(cells=text)


def values_of(config):
    path = RUNS / config / "spec" / "values.csv"
    if not path.exists():
        raise SheetError(f"{path} is missing; run signoff first")
    values = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SheetError(f"{path.name}: unreadable record {record}") from None
            where = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], []).append((value, where))
    return values


def printed(config, bench, corner):
    """Every 'name = number' line that one testbench printed at one corner."""
    path = RUNS / config / "spec" / bench / corner / "command.log"
    if not path.exists():
        raise SheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ---- tables ------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    if row.get("stretch"):
        text += ", stretch"
    if "samples" in row:
        text += f", {row.get('statistic', 'every sample')} of {row['samples']} samples"
    return text


def electrical(run):
    lines = ["| Row | Figure | Limit | Least | Greatest | Source |",
             "|---|---|---|---|---|---|"]
    for config, files in CONFIGS:
        values = values_of(config)
        for row in rows_of(files):
            found = values.get(row["name"])
            if not found:
                raise SheetError(f"{config}: no figure for row {row['name']}")
            low = min(found)
            high = max(found)
            bench = row["figure"].split(".")[0]
            unit = f" {row['unit']}" if "unit" in row else ""
            where = [low[1], high[1]]
            if "samples" in row:
                where = ["mean - 3 sigma", "mean + 3 sigma"]
            elif bench in NO_CORNER:
                where = ["one run", "one run"]
            lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} "
                         f"| {low[0]:.4g}{unit} ({where[0]}) | {high[0]:.4g}{unit} ({where[1]}) "
                         f"| {source(config, bench)} |")
    return (f"The figures below are from the {run}. Each cell gives the figure and, in "
            "parentheses, the corner or the sample statistic that gave it.\n\n" + "\n".join(lines))


def offsets(run):
    lines = ["| Corner | Code | hp | bp | lp | Supply current |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = printed("pilot_bpf", "trim", corner)
        try:
            lines.append(f"| {corner} | {figures['code']:.0f} | {figures['hp_dc_ua']:+.2f} uA "
                         f"| {figures['bp_dc_ua']:+.2f} uA | {figures['lp_dc_ua']:+.2f} uA "
                         f"| {figures['supply_ua']:.1f} uA |")
        except KeyError as missing:
            raise SheetError(f"trim at {corner} printed no {missing}") from None
    return (f"The output DC currents below are from trim in the {run}, at the chosen code "
            "with 2 uA of input DC, positive out of the pin into its load.\n\n" + "\n".join(lines))


# ---- area --------------------------------------------------------------------

COUNT = {"ccta": 2, "ccta_in": 1, "bias": 1, "tune_dac": 1}
INSTANCES = {"ccta": " (U1, U2)", "ccta_in": " (U3)"}


def drawn_area(cell):
    """Bounding box of a drawn leaf from report.json of its configuration.

    The lvs check gives the figure, so a run of that check alone has it too.
    """
    path = RUNS / cell / "report.json"
    if not path.exists():
        raise SheetError(f"{path} is missing; run signoff first")
    figure = json.loads(path.read_text()).get("figures", {}).get(f"{cell}.area_um2")
    if not isinstance(figure, (int, float)):
        raise SheetError(f"{cell}: no area figure in {path.name}")
    return float(figure)


def area(run):
    lines = ["| Block | Count | Area each | Source |", "|---|---|---|---|"]
    total = 0.0
    for cell, count in COUNT.items():
        # Rounded first, so that the printed column adds up to the sum.
        drawn = round(drawn_area(cell))
        total += count * drawn
        lines.append(f"| {cell}{INSTANCES.get(cell, '')} | {count} | {drawn:.0f} um2 "
                     "| drawn, bounding box from signoff |")
    lines.append(f"| analog part | | {total:.0f} um2 | sum of the drawn cells, ccta twice |")
    return (f"The areas below are the bounding boxes of the drawn leaf cells that signoff reports "
            f"in the {run}, and the analog part is their sum. The top level that joins them is "
            "not drawn, so its wiring is not in the sum; its nets keep their estimated wire loads "
            "in spice/pilot_bpf.spice. tune_reg is not in the sum either (see below).\n\n"
            + "\n".join(lines))


def replace(text, name, body):
    begin = f"<!-- {name}: generated by doc/datasheet.py -->"
    end = f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise SheetError(f"datasheet has no {name} block")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main(argv):
    global RUNS
    args = argv[1:]
    only_area = args[:1] == ["--area"]
    if only_area:
        args = args[1:]
    if len(args) not in (1, 2):
        raise SheetError('usage: doc/datasheet.py [--area] "name of the run" [RUNS]')
    if len(args) == 2:
        RUNS = Path(args[1]).resolve()
    text = SHEET.read_text()
    if not only_area:
        text = replace(text, "electrical", electrical(args[0]))
        text = replace(text, "offsets", offsets(args[0]))
    text = replace(text, "area", area(args[0]))
    SHEET.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
