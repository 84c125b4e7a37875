# ==============================================================================
# flow.py  Stock ORFS flow on tune_reg, slack and violations
# ==============================================================================
"""Run the stock flow on tune_reg and print its worst slacks and DRC violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fixture import BenchError, say, say_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "tune_reg" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "tune_reg"
VARIANT = "base"
CORNERS = ("slow", "fast")
SLACK_SCRIPT = ROOT / "flow" / "tune_reg" / "corner_slack.tcl"
CORES = 2
FLOW_SECONDS = 1200
SLACK_AGREEMENT_NS = 0.001


def folders(work):
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT
            for kind in ("logs", "reports", "results")}


# ---- reports -----------------------------------------------------------------

def read_metric(path, key):
    """One number from an ORFS metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except ValueError:
        raise BenchError(f"{path} is no JSON file") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise BenchError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: {key} is {value!r}")
    return value


SLACK_LINE = re.compile(r"^(\w+) setup (\S+) hold (\S+)$")


def corner_slacks(path):
    """Setup and hold slack in ns of each corner, as corner_slack.tcl writes them."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path}: unread line {line!r}")
        corner, setup, hold = match.groups()
        try:
            values = {"setup": float(setup), "hold": float(hold)}
        except ValueError:
            raise BenchError(f"{path}: unread line {line!r}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"{path}: {corner} has no finite slack")
        if corner in slacks:
            raise BenchError(f"{path}: corner {corner} twice")
        slacks[corner] = values
    if sorted(slacks) != sorted(CORNERS):
        raise BenchError(f"{path}: corners {sorted(slacks)}, not {sorted(CORNERS)}")
    return slacks


def worst(slacks, kind):
    return min(slacks[corner][kind] for corner in CORNERS)


def agree(ours, flows, what):
    """Fail unless the corner report and the flow's own metric give one slack."""
    if abs(ours - flows) > SLACK_AGREEMENT_NS:
        raise BenchError(f"worst {what} slack {ours:.4f} ns differs from the flow's {flows:.4f} ns")


def router_violations(report, metrics):
    """Router violations from its metric, checked against its report."""
    count = read_metric(metrics, "detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise BenchError(f"{metrics}: router violations read {count!r}")
    try:
        text = Path(report).read_text()
    except FileNotFoundError:
        raise BenchError(f"{report} is missing") from None
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise BenchError(f"{report} lists {listed} violations, the metric {count}")
    return count


def drc_count(path):
    """Marker count written by the flow's drc target."""
    try:
        text = Path(path).read_text().strip()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{path} reads {text!r}")
    return int(text)


# ---- flow --------------------------------------------------------------------

def make(work, log, *arguments):
    """One make call on the flow's Makefile, run in the work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise BenchError("FLOW_HOME does not hold the ORFS Makefile")
    # Make runs in the work folder with the Makefile named by path, so nothing
    # is written under FLOW_HOME.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]
    # The flow gets a make of its own. Under make test the variables of the
    # calling make (its -j, -O and jobserver) reached it, and it stopped at
    # floorplan for want of the synthesis results.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    try:
        with (work / log).open("w") as stream:
            done = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
    except FileNotFoundError:
        raise BenchError("make is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the flow did not finish in {FLOW_SECONDS} s; see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"make {arguments[0]} stopped with exit {done.returncode}; see {log}")


def run_flow(work):
    """Stock flow to the final GDS, the corner slacks and the KLayout DRC."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise BenchError("klayout is not installed")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make(work, "flow.log", "finish")
    make(work, "corner_slack.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}",
         "RUN_LOG_NAME_STEM=6_corner_slack")

    # The deck's global density and coverage rules hold for the filled chip.
    # The block carries no fill, so they are left out here.
    make(work, "drc.log", "drc", f"KLAYOUT_CMD={klayout} -rd densityRules=false -rd threads=1")


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    start = time.monotonic()
    run_flow(work)
    seconds = time.monotonic() - start
    paths = folders(work)

    slacks = corner_slacks(paths["reports"] / "6_corner_slack.rpt")
    metrics = paths["logs"] / "6_report.json"
    agree(worst(slacks, "setup"), read_metric(metrics, "finish__timing__setup__ws"), "setup")
    agree(worst(slacks, "hold"), read_metric(metrics, "finish__timing__hold__ws"), "hold")
    routed = router_violations(paths["reports"] / "5_route_drc.rpt",
                               paths["logs"] / "5_2_route.json")
    markers = drc_count(paths["reports"] / "6_drc_count.rpt")

    for corner in CORNERS:
        say(f"setup_slack_{corner}_ns", slacks[corner]["setup"])
        say(f"hold_slack_{corner}_ns", slacks[corner]["hold"])
    say("setup_slack_ns", worst(slacks, "setup"))
    say("hold_slack_ns", worst(slacks, "hold"))
    say("router_violations", routed)
    say("drc_markers", markers)
    say("violations", routed + markers)
    say("flow_s", seconds)


def main():
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    say_cpu()


if __name__ == "__main__":
    main()
