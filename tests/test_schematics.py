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


def test_opened_filter_is_what_its_script_types(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "open_loops.py"), str(tmp_path / "open.spice")], check=True)
    assert (tmp_path / "open.spice").read_text() == (ROOT / "benches" / "glemira_open.spice").read_text()


def test_opened_filter_differs_only_at_the_loop_breaks():
    opened = (ROOT / "benches" / "glemira_open.spice").read_text()
    closed = (ROOT / "spice" / "glemira_biquad.spice").read_text()
    devices = lambda text: sorted(line.split()[0] for line in text.splitlines() if line and line[0] in "xXcC")
    body = opened[opened.index(".subckt glemira_biquad_open"):opened.index(".ends glemira_biquad_open")]
    assert devices(body) == devices(closed)
    assert "ctl1_i" in body and "ctl2_q" in body



def test_trim_nodesets_are_what_their_script_writes():
    written = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_nodesets.py")],
                             capture_output=True, text=True, check=True).stdout
    assert written == (ROOT / "benches" / "trim_nodesets.spice").read_text()


def test_wired_pair_writes_each_cmfb_flat(tmp_path):
    leaves = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("glemira_ota", "glemira_cascode", "glemira_cmfb")]
    if not all(path.is_file() for path in leaves):
        pytest.fail("make netlist first: the leaf netlists are missing")
    target = tmp_path / "pair.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "wired_pair.py"), str(target),
                    str(ROOT / "spice" / "glemira_integrator.spice"), *map(str, leaves)], check=True)
    names = [line.split()[0] for line in target.read_text().splitlines() if line.strip() and line[0] in "XC"]
    devices = [line for line in leaves[2].read_text().splitlines() if line[:1] in "XC"]
    for instance in ("xcmfb_i", "xcmfb_q"):
        assert sum(name.endswith("_" + instance) for name in names) == len(devices)
    assert " glemira_cmfb_wired" not in target.read_text().split(".ends")[0]


def test_wired_pair_brings_the_gc_tails_out_only_in_the_schematic_run(tmp_path):
    leaves = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("glemira_ota", "glemira_cascode", "glemira_cmfb")]
    if not all(path.is_file() for path in leaves):
        pytest.fail("make netlist first: the leaf netlists are missing")
    written = {}
    for suffix in ("_wired", "_bare"):
        target = tmp_path / f"pair{suffix}.spice"
        subprocess.run([sys.executable, str(ROOT / "scripts" / "wired_pair.py"), "--suffix", suffix, str(target),
                        str(ROOT / "spice" / "glemira_integrator.spice"), *map(str, leaves)], check=True)
        written[suffix] = target.read_text().splitlines()
    gc = next(line.split() for line in written["_wired"] if line.startswith("xgc_i "))
    assert gc[gc.index("glemira_ota_wired") - 1] == "xgc_i_tail_a"
    assert not any("_tail_a" in line for line in written["_bare"] if line.startswith("xgc"))
