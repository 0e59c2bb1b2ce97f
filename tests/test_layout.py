# =============================================================================
# test_layout.py: MIM array map, unit netlist and LVS netlist rules
# =============================================================================

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mim_units  # noqa: E402

LAYOUT = (ROOT / "layout" / "glemira_integrator.tcl").read_text()


# ------------------------------------------------------------------ MIM array
def test_committed_units_are_what_the_script_types():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_units.py"), "--check"])
    assert done.returncode == 0, "spice/glemira_integrator.spice is out of date: run scripts/mim_units.py"


def test_every_group_shares_the_array_centre():
    _, rows, _ = mim_units.read_layout(LAYOUT)
    height, width = len(rows), len(rows[0])
    for r, letters in enumerate(rows):
        for c, group in enumerate(letters):
            assert rows[height - 1 - r][width - 1 - c] == group


def test_each_node_has_its_units():
    _, rows, plates = mim_units.read_layout(LAYOUT)
    counts = Counter("".join(rows))
    assert counts == {"A": 10, "B": 10, "a": 10, "b": 10, "C": 2, "D": 2, "c": 2, "d": 2}
    assert plates["A"] == ["i_p", "i_n"] and plates["B"] == ["i_n", "i_p"]
    assert plates["a"] == ["q_p", "q_n"] and plates["b"] == ["q_n", "q_p"]


def test_i_and_q_alternate():
    _, rows, _ = mim_units.read_layout(LAYOUT)
    for r, letters in enumerate(reversed(rows)):
        for c, group in enumerate(letters):
            assert group.isupper() == ((r + c) % 2 == 0)


def test_section_lists_one_line_a_unit():
    text = mim_units.section(9.5, ["Ab", "bA"], {"A": ["i_p", "i_n"], "b": ["q_n", "q_p"]})
    units = [line for line in text.splitlines() if line.startswith("xcm_")]
    assert units[0] == "xcm_1_1 q_n q_p sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5"
    assert units[1] == "xcm_1_2 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5"
    assert len(units) == 4


def test_ragged_map_is_refused():
    text = "set mim_side 9\nset mim_map {\n    Ab\n    A\n}\nset mim_plates {\n    A {i_p i_n}\n}\n"
    with pytest.raises(ValueError):
        mim_units.read_layout(text)


# ------------------------------------------------------------------ LVS netlist
def lvs_netlist(text, tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    done = subprocess.run(["awk", "-f", str(ROOT / "scripts" / "drop_wire_loads.awk"), str(source)],
                          capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def test_wire_loads_and_their_continuations_go(tmp_path):
    lines = lvs_netlist(".subckt cell a b\nCW0 a vss 3f m=1\n+ tc1=0\nXR1 a b vss sky130_fd_pr__res_high_po W=1 L=2\n"
                        "cwb b vss 2f\n.ends\n", tmp_path)
    assert lines == [".subckt cell a b", "XR1 a b vss sky130_fd_pr__res_high_po W=1 L=2", ".ends"]


def test_devices_and_their_continuations_stay(tmp_path):
    lines = lvs_netlist("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1\n+ W=2 nf=2\nXC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n",
                        tmp_path)
    assert lines == ["XM1 d g s b sky130_fd_pr__nfet_01v8 L=1", "+ W=2 nf=2", "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2"]


def test_nint_is_rewritten_for_the_size_reader(tmp_path):
    lines = lvs_netlist(".param n = 'max(1, nint(tail*units*8.8))'\n", tmp_path)
    assert lines == [".param n = 'max(1, floor(0.5 + tail*units*8.8))'"]
