#!/usr/bin/env python3
# =============================================================================
# mim_units.py: types out the integrator's unit MIM capacitors
# =============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "glemira_integrator.tcl"
NETLIST = ROOT / "spice" / "glemira_integrator.spice"

BEGIN = "* ------------------------------------------------------------------ capacitors\n"
END = "* ------------------------------------------------------------------ wire load estimates\n"
NOTE = """\
* Unit MIMs of the drawn array, typed out by scripts/mim_units.py from the
* layout script. In each node A and B are the two antiparallel halves of the
* floating capacitor, so that both plates load both sides alike, and C and D
* are its grounded parts (about 0.5 pF a side). Without them the Gc tail
* capacitance couples the I and Q common modes into a loop of gain above 1 in
* range B, and the pair latches. The unit size sets the typical centre
* frequency of range A at 1.93 MHz.
"""


def read_layout(text):
    side = float(re.search(r"^set mim_side\s+([0-9.]+)", text, re.M)[1])
    rows = re.search(r"^set mim_map \{([^}]*)\}", text, re.M)[1].split()
    plates = dict(re.findall(r"(\w) \{(\w+ \w+)\}", re.search(r"^set mim_plates \{(.*?)^\}", text, re.M | re.S)[1]))
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError("the MIM map is empty or ragged")
    return side, rows, {group: nets.split() for group, nets in plates.items()}


def section(side, rows, plates):
    lines = [BEGIN, NOTE]
    for row, letters in enumerate(reversed(rows), start=1):
        for column, group in enumerate(letters, start=1):
            top, bottom = plates[group]
            lines.append(f"xcm_{row}_{column} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}\n")
    return "".join(lines) + "\n"


def rewrite(netlist, text):
    start, end = netlist.index(BEGIN), netlist.index(END)
    return netlist[:start] + text + netlist[end:]


def main(argv):
    side, rows, plates = read_layout(LAYOUT.read_text())
    netlist = NETLIST.read_text()
    updated = rewrite(netlist, section(side, rows, plates))
    if "--check" in argv:
        return 0 if updated == netlist else 1
    NETLIST.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
