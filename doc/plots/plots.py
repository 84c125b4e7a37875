# ==============================================================================
# plots.py  Datasheet curves from the trim runs
# ==============================================================================
"""Responses at the chosen code and f0 against code at four corners.

The PNGs in doc/plots are made from the full code sweep of make codes by
    python3 doc/plots/plots.py build/records/codes_tt.run \\
        build/records/codes_slow.run build/records/codes_fast.run \\
        build/records/codes_cold.run
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
CODES = range(16)
OUTPUTS = (("bp", "i(vlbp)", "BP"), ("hp", "i(vlhp)", "HP"), ("lp", "i(vllp)", "LP"))
FIGURE = {"figsize": (6.4, 3.6), "dpi": 100}
DETAIL_HZ = (2e5, 2e7)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(RuntimeError):
    pass


# ---- run folders -------------------------------------------------------------

def _figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{log}: unreadable figure {line.strip()!r}") from None
    return figures


def _corner(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = _figures(log)
    names = ["code"] + [f"f0_code{code}_mhz" for code in CODES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{log}: no line for {', '.join(missing)}")

    code = figures["code"]
    if code not in CODES:
        raise PlotError(f"{log}: code {code:g} is not one of 0 to 15")
    code = int(code)

    table = folder / f"ac_c{code}.txt"
    try:
        ac = read_wrdata(table, ["frequency"] + [meter for _, meter, _ in OUTPUTS])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return {
        "code": code,
        "f0_mhz": np.array([figures[f"f0_code{c}_mhz"] for c in CODES]),
        "frequency": ac["frequency"],
        **{key: 20 * np.log10(np.abs(ac[meter])) for key, meter, _ in OUTPUTS},
    }


def read_runs(run_folders):
    """Each corner of trim exactly once across the run folders."""
    runs = {}
    for run_folder in run_folders:
        found = sorted(Path(run_folder).glob("spec/trim/*/command.log"))
        if not found:
            raise PlotError(f"{run_folder} holds no trim corner")
        for log in found:
            name = log.parent.name
            if name not in CORNERS:
                raise PlotError(f"{log.parent}: corner {name} is not one of {', '.join(CORNERS)}")
            if name in runs:
                raise PlotError(f"corner {name} is in more than one run folder")
            runs[name] = _corner(log.parent)
    absent = [name for name in CORNERS if name not in runs]
    if absent:
        raise PlotError(f"no trim run for {', '.join(absent)}")
    return {name: runs[name] for name in CORNERS}


# ---- plots -------------------------------------------------------------------

def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_response(runs, key, label, path):
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100,
                                           gridspec_kw={"width_ratios": (3, 2)})
    low, high = [], []
    for name, run in runs.items():
        for axis in (whole, detail):
            axis.semilogx(run["frequency"], run[key], linewidth=1.0,
                          label=f"{name}, code {run['code']}")
        near = (run["frequency"] >= DETAIL_HZ[0]) & (run["frequency"] <= DETAIL_HZ[1])
        low.append(run[key][near].min())
        high.append(run[key][near].max())

    detail.set_xlim(*DETAIL_HZ)
    detail.set_ylim(min(low) - 1.0, max(high) + 1.0)
    for axis in (whole, detail):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="major", linewidth=0.4)
        axis.grid(True, which="minor", linewidth=0.2, alpha=0.5)
    whole.set_ylabel(f"{label} current gain (dB)")
    whole.legend(fontsize=8)
    figure.suptitle(f"pilot_bpf {label} output at the code chosen by trim", fontsize=9)
    _save(figure, path)


def plot_tuning(runs, path):
    figure, axis = plt.subplots(**FIGURE)
    for name, run in runs.items():
        line, = axis.plot(CODES, run["f0_mhz"], marker=".", linewidth=1.0, label=name)
        axis.plot(run["code"], run["f0_mhz"][run["code"]], "o", markersize=7,
                  markerfacecolor="none", color=line.get_color())
    axis.axhline(2.0, color="black", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("f0 (MHz)")
    axis.set_xticks(list(CODES))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("pilot_bpf f0 against code, chosen code circled", fontsize=9)
    _save(figure, path)


def main(run_folders):
    runs = read_runs(run_folders)
    here = Path(__file__).parent
    for key, _, label in OUTPUTS:
        plot_response(runs, key, label, here / f"response_{key}.png")
    plot_tuning(runs, here / "f0_code.png")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 doc/plots/plots.py RUN_FOLDER...")
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plots.py: {error}")
