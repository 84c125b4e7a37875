# ==============================================================================
# test_tune_reg_netlist.py  Synthesised tune_reg on the kit's transistors
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

from measure.levels import code, read_measures

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "tune_reg.spice"
DECK = ROOT / "tests" / "cases" / "tune_reg_netlist.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDDD = 1.2

# Code expected at each sample of the deck.
SAMPLES = {"reset": 6, "reset_clocked": 6, "loaded": 9, "held": 9, "reloaded": 3}


def test_netlist_resets_and_loads(tmp_path):
    assert NETLIST.exists(), f"{NETLIST} is missing; make logic writes it"
    for path in (DECK, NETLIST, KIT / "libs.tech" / "ngspice" / ".spiceinit"):
        shutil.copy(path, tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]

    names = [f"{sample}_b{bit}" for sample in SAMPLES for bit in range(4)]
    values = read_measures(log, names)
    for sample, expected in SAMPLES.items():
        levels = [values[f"{sample}_b{bit}"] for bit in range(4)]
        assert code(levels, VDDD) == expected, f"{sample}: {levels}"
