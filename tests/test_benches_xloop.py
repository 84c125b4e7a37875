# ==============================================================================
# test_benches_xloop.py  Tests of the X3 loop post script
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "xloop.py"


def two_pole_loop(freq):
    s = 2j * math.pi * freq
    return 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 20e6)))


def write_table(path, freq, v, i):
    # wrdata with wr_singlescale and wr_vecnames: complex vectors take two columns
    lines = ["frequency v(brk) v(brk) i(vprobe) i(vprobe)"]
    lines += [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}"
              for f, a, b in zip(freq, v, i)]
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ---- known answer ------------------------------------------------------------

def test_two_pole_loop_margin(tmp_path):
    # With i2 = 0 the combination gives T = v1 / (1 - v1), so v1 = T / (1 + T).
    freq = np.logspace(3, 9, 241)
    t = two_pole_loop(freq)
    write_table(tmp_path / "xloop_v.txt", freq, t / (1 + t), np.zeros_like(t))
    write_table(tmp_path / "xloop_i.txt", freq, np.zeros_like(t), np.zeros_like(t))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # unity crossing and margin by hand
    fine = np.logspace(6, 9, 200001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine)) - 1))]
    margin = 180 + math.degrees(np.angle(two_pole_loop(unity)))
    assert abs(found["unity_mhz"] - unity * 1e-6) < 0.02 * unity * 1e-6
    assert abs(found["pm_deg"] - margin) < 0.5
    assert abs(found["gain_1khz_db"] - 20 * math.log10(abs(t[0]))) < 0.01


def test_missing_run_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
