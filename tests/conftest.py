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
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}.items():
        monkeypatch.setenv(key, value)
    return fixture.Corner()
