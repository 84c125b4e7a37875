# ==============================================================================
# cpu_table.py  CPU time of each testbench from a sign-off run
# ==============================================================================
"""Print a Markdown table of the CPU time that each testbench took.

Reads the cpu_s figure that every command testbench prints at its end, from the
run folders that `signoff run` leaves for each configuration named on the
command line (pilot_bpf and pilot_bpf_diff by default). A run without that
figure is counted and named, never taken as zero.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff"
CONFIGS = ("pilot_bpf", "pilot_bpf_diff")
CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)$", re.MULTILINE)


def main(configs):
    logs = []
    for config in configs:
        found = sorted((SIGNOFF / config / "spec").glob("*/*/command.log"))
        if not found:
            sys.exit(f"no command logs under {SIGNOFF / config / 'spec'}")
        logs += [(config, log) for log in found]
    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = defaultdict(list)
    for config, log in logs:
        bench, run = f"{config} {log.parts[-3]}", log.parts[-2]
        found = CPU.findall(log.read_text())
        if not found:
            missing[bench].append(run)
            continue
        seconds[bench] += float(found[-1])
        runs[bench] += 1

    print("| Configuration and testbench | Runs | CPU time | Runs without a figure |")
    print("|---|---|---|---|")
    for bench in sorted(set(runs) | set(missing)):
        absent = ", ".join(missing[bench]) or "none"
        print(f"| {bench} | {runs[bench]} | {seconds[bench] / 60:.1f} min | {absent} |")
    print(f"| all | {sum(runs.values())} | {sum(seconds.values()) / 60:.1f} min | |")


if __name__ == "__main__":
    main(sys.argv[1:] or CONFIGS)
