# ==============================================================================
# conftest.py  Import path and the signoff corner of the bench tests
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest  # noqa: E402

import fixture  # noqa: E402


# ---- signoff corner ----------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.option seed=1\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(fixture.state, "SEEDS", tmp_path / "seeds")
    for key, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}.items():
        monkeypatch.setenv(key, value)
    return fixture.Corner()
