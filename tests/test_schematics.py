# =============================================================================
# test_schematics.py: committed leaf schematics match their scripts
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["glemira_ota", "glemira_cascode", "glemira_cmfb", "glemira_bias"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_what_its_script_types(cell, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "schematics" / f"{cell}.py"), str(tmp_path)], check=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{cell}{suffix}").read_text() == (ROOT / "xschem" / f"{cell}{suffix}").read_text()
