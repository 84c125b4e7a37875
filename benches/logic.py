# ==============================================================================
# logic.py  Icarus run of the tune_reg testbench
# ==============================================================================
"""Compile tune_reg with its self-checking testbench, run it and print the counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fixture import BenchError, say, say_cpu  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tune_reg.sv", ROOT / "benches" / "tune_reg_tb.sv"]
COUNTS = ("checks", "resets", "failures", "unknown_after_reset")
TOOL_SECONDS = 300

# The testbench makes 4000 random cycles plus its opening reset test, so a run
# cut short shows up as too few checks.
CHECKS_MIN = 4000
RESETS_MIN = 100

COUNT_LINE = re.compile(r"^(\w+) = (.*)$")


def read_counts(text):
    """Counts printed by the testbench. Fails on a missing, repeated or garbled line."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in COUNTS:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"testbench printed {name} twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"testbench printed {name} as {value!r}")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError("testbench printed no " + ", ".join(missing))
    if counts["checks"] < CHECKS_MIN or counts["resets"] < RESETS_MIN:
        raise BenchError(f"testbench ended early: {counts['checks']} checks, "
                         f"{counts['resets']} resets")
    return counts


def tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=TOOL_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {TOOL_SECONDS} s") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exit {done.returncode}; see {log}")
    return done.stdout


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.exists():
            raise BenchError(f"{source} is missing")

    image = folder / "tune_reg_tb.vvp"
    image.unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
          *map(str, SOURCES)], folder, "iverilog.log")
    output = tool(["vvp", "-n", str(image)], folder, "vvp.log")

    counts = read_counts(output)
    for name in COUNTS:
        say(name, counts[name])


def main():
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    say_cpu()


if __name__ == "__main__":
    main()
