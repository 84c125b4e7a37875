# ==============================================================================
# xloop.py  Phase margin of the X3 loop from Tian's two runs
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.errors import MeasureError  # noqa: E402
from measure.loop import phase_margin_deg, tian_loop_gain  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

NAMES = ["frequency", "v(brk)", "i(vprobe)"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    first = read_wrdata(folder / "xloop_v.txt", NAMES)
    second = read_wrdata(folder / "xloop_i.txt", NAMES)
    if not np.array_equal(first["frequency"], second["frequency"]):
        raise MeasureError("the two runs have different frequency grids")
    t = tian_loop_gain(first["v(brk)"], first["i(vprobe)"], second["v(brk)"], second["i(vprobe)"])
    frequency = first["frequency"]
    margin = phase_margin_deg(frequency, t)

    # first unity crossing, interpolated in log f, for the record
    gain_db = 20 * np.log10(np.abs(t))
    k = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    print(f"pm_deg = {margin:.6g}")
    print(f"unity_mhz = {crossing * 1e-6:.6g}")
    print(f"gain_1khz_db = {gain_db[0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, IndexError) as error:
        print(f"xloop: {error}", file=sys.stderr)
        sys.exit(1)
