# ==============================================================================
# thd_amplitude.py  Model BP THD against tone amplitude
# ==============================================================================
"""BP THD of the model biquad against tone peak at each DC and corner.

doc/plots/thd_amplitude.png was made from the run folders that `make model-thd`
keeps under build/records, by
    python3 doc/plots/thd_amplitude.py build/records
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
DC_UA = (1, 2, 3)
PEAKS_UA = {"0p5": 0.5, "1": 1.0, "2": 2.0, "3": 3.0}
STYLES = {1: ":", 2: "--", 3: "-"}
OUT = Path(__file__).resolve().parent / "thd_amplitude.png"


def figures(records, corner):
    log = records / f"model_thd_{corner}.run" / "spec" / "model_thd" / corner / "command.log"
    if not log.exists():
        sys.exit(f"thd_amplitude: {log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "code" not in found:
        sys.exit(f"thd_amplitude: {log} has no code")
    return found


def main(records):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, corner in enumerate(CORNERS):
        found = figures(records, corner)
        color = f"C{index}"
        for dc in DC_UA:
            points = [(peak, found[f"thd_i{dc}_a{key}_dbc"]) for key, peak in PEAKS_UA.items()
                      if f"thd_i{dc}_a{key}_dbc" in found]
            if not points:
                sys.exit(f"thd_amplitude: no points at {dc} uA DC at {corner}")
            peaks, thd = zip(*points)
            label = f"{corner}, code {found['code']:.0f}" if dc == 3 else None
            axis.plot(peaks, thd, STYLES[dc], color=color, marker="o", markersize=3, label=label)
    axis.axhline(-40, color="black", linewidth=0.8)
    axis.set_xlabel("tone peak (uA)")
    axis.set_ylabel("BP THD, H2 to H9 (dBc)")
    axis.set_title("Model biquad at 2.0 MHz; DC 1 uA dotted, 2 uA dashed, 3 uA solid", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: thd_amplitude.py RECORDS_FOLDER")
    main(Path(sys.argv[1]))
