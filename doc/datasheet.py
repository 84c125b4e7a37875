# ==============================================================================
# datasheet.py  Electrical and offset tables of the datasheet
# ==============================================================================
"""Rewrites the generated tables of doc/datasheet.md from one sign-off run.

    python3 doc/datasheet.py "clean-clone CI run of revision 1234abc" [RUNS]

It reads RUNS/pilot_bpf and RUNS/ccta (RUNS defaults to build/signoff) as
`signoff run` left them, and fails on any missing row, corner or figure.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHEET = ROOT / "doc" / "datasheet.md"
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "slow", "fast", "cold")

CONFIGS = (("pilot_bpf", ("signoff/pilot_bpf.limits.toml", "signoff/pilot_bpf.toml")),
           ("ccta", ("signoff/ccta.limits.toml", "signoff/ccta.toml")))

# What each testbench simulated. signoff marks a figure schematic while any cell
# of its testbench is, so the column is written here from the configurations.
SOURCE = {
    "trim":    "transistors, U1 and U2 extracted",
    "thd":     "transistors, U1 and U2 extracted, tune_reg netlist",
    "tone":    "transistors, U1 and U2 extracted",
    "lp":      "transistors, U1 and U2 extracted",
    "stab":    "transistors, U1 and U2 extracted",
    "startup": "transistors, U1 and U2 extracted",
    "model":   "model, fitted to transistors with U1 and U2 extracted",
    "logic":   "RTL in Icarus",
    "flow":    "routed tune_reg",
    "zgain":   "extracted ccta",
    "ccta":    "drawn ccta",
}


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
            if bench not in SOURCE:
                raise SheetError(f"no source is written for testbench {bench}")
            unit = f" {row['unit']}" if "unit" in row else ""
            where = [low[1], high[1]]
            if "samples" in row:
                where = ["mean - 3 sigma", "mean + 3 sigma"]
            elif bench in NO_CORNER:
                where = ["one run", "one run"]
            lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} "
                         f"| {low[0]:.4g}{unit} ({where[0]}) | {high[0]:.4g}{unit} ({where[1]}) "
                         f"| {SOURCE[bench]} |")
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

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text, params):
    text = text.strip("{}'\"")
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text)
    if match:
        return float(match.group(1)) * SCALE[match.group(2)]
    try:
        return float(eval(text, {"__builtins__": {}, "floor": lambda x: float(int(x))}, dict(params)))
    except Exception:
        raise SheetError(f"unreadable size {text!r}") from None


def device_area(cell):
    """Gate, plate and resistor area of one schematic in um2."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        params[name] = number(value, params)
    total = 0.0
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if not any(kind in line for kind in ("sg13_hv", "cap_cmim", "rppd")) or "w" not in sizes:
            continue
        total += number(sizes["w"], params) * number(sizes["l"], params) * 1e12
    if total <= 0:
        raise SheetError(f"no devices read in spice/{cell}.spice")
    return total


def area(run):
    found = values_of("ccta").get("area")
    if not found:
        raise SheetError("ccta: no area figure")
    drawn = found[0][0]
    density = drawn / device_area("ccta")
    lines = ["| Block | Count | Area each | Source |", "|---|---|---|---|",
             f"| ccta (U1, U2) | 2 | {drawn:.0f} um2 | drawn, bounding box from signoff |"]
    total = 2 * drawn
    for cell, count in (("ccta_in", 1), ("bias", 1), ("tune_dac", 1)):
        estimate = density * device_area(cell)
        total += count * estimate
        lines.append(f"| {cell} | {count} | {estimate:.0f} um2 | estimate |")
    lines.append(f"| analog part | | {total:.0f} um2 | estimate, without tune_reg and wiring |")
    return (f"The drawn ccta measures {drawn:.0f} um2 in the {run}. The other analog "
            "blocks are not drawn, and their areas are estimates: the device area of each "
            "schematic (gate W L, capacitor plates and resistor bodies) times the ratio of "
            f"drawn area to device area of the ccta ({density:.2f}).\n\n" + "\n".join(lines))


def replace(text, name, body):
    begin = f"<!-- {name}: generated by doc/datasheet.py -->"
    end = f"<!-- end of {name} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise SheetError(f"datasheet has no {name} block")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main(argv):
    global RUNS
    if len(argv) not in (2, 3):
        raise SheetError('usage: doc/datasheet.py "name of the run" [RUNS]')
    if len(argv) == 3:
        RUNS = Path(argv[2]).resolve()
    text = SHEET.read_text()
    text = replace(text, "electrical", electrical(argv[1]))
    text = replace(text, "offsets", offsets(argv[1]))
    text = replace(text, "area", area(argv[1]))
    SHEET.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
