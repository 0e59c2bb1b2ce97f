#!/usr/bin/env python3
# =============================================================================
# open_loops.py: types out the filter with its CM loops brought out
# =============================================================================
"""Writes benches/glemira_open.spice from spice/glemira.spice,
spice/glemira_biquad.spice and benches/fixture.spice.

In the filter each integrator pair's CMFB outputs (cmfb_i, cmfb_q) and its
cascodes' M4 gate lines (cmctl_i, cmctl_q) are joined one level up. Here they
are brought out to the top as separate nets, fb_POSITION_PATH and
ctl_POSITION_PATH, so that a testbench can put a probe between them. Every
other line is copied unchanged; tests/test_schematics.py checks that the committed
file is what this script writes.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 110


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def wrapped(line):
    words, out, current = line.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > WIDTH:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def subckt(lines, name):
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {name}\s", line))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(f".ends {name}"))
    return lines[start:end + 1]


def split_params(words):
    nets = [word for word in words if "=" not in word]
    return nets, [word for word in words if "=" in word]


def open_biquad(lines):
    out = []
    for line in subckt(lines, "glemira_biquad"):
        words = line.split()
        if line.startswith(".subckt"):
            nets, params = split_params(words[2:])
            extra = [f"{kind}{index}_{path}" for index in (1, 2) for kind in ("fb", "ctl") for path in "iq"]
            line = " ".join([".subckt glemira_biquad_open"] + nets + extra + params)
        elif line.startswith(".ends"):
            line = ".ends glemira_biquad_open"
        elif re.match(r"xint\d ", line):
            index = words[0][-1]
            if words[9:13] != [f"fb{index}_i", f"fb{index}_q"] * 2:
                raise SystemExit(f"open_loops: unexpected CMFB nets on {words[0]}: {words[9:13]}")
            words[11:13] = [f"ctl{index}_i", f"ctl{index}_q"]
            line = " ".join(words)
        out.append(line)
    return out


def position_nets(section):
    return [f"{kind}_n{index}_{section}_{path}" for index in (1, 2) for kind in ("fb", "ctl") for path in "iq"]


def open_top(lines):
    out = []
    for line in subckt(lines, "glemira"):
        words = line.split()
        if line.startswith(".subckt"):
            line = " ".join([".subckt glemira_open"] + words[2:] + position_nets(1) + position_nets(2))
        elif line.startswith(".ends"):
            line = ".ends glemira_open"
        elif re.match(r"xsec\d ", line):
            model = words.index("glemira_biquad")
            section = int(words[0][-1])
            line = " ".join(words[:model] + position_nets(section) + ["glemira_biquad_open"] + words[model + 1:])
        out.append(line)
    return out


def open_fixture(lines):
    out = ["* " + "-" * 66 + " fixture, with the opened filter"]
    for line in lines[3:] if lines[0].startswith("* ===") else lines:
        words = line.split()
        if words and words[0] == "xdut":
            if words[-1] != "glemira":
                raise SystemExit("open_loops: the fixture's xdut is not a glemira")
            line = " ".join(words[:-1] + position_nets(1) + position_nets(2) + ["glemira_open"])
        # the joined CMFB nets of the filter are top-level nets here
        line = re.sub(r"xdut\.xsec(\d)\.fb(\d)_([iq])", lambda match: f"fb_n{match[2]}_{match[1]}_{match[3]}", line)
        out.append(line)
    return out


def text():
    top = logical_lines((ROOT / "spice/glemira.spice").read_text())
    biquad = logical_lines((ROOT / "spice/glemira_biquad.spice").read_text())
    fixture = logical_lines((ROOT / "benches/fixture.spice").read_text())
    rule = "* " + "=" * 77
    parts = [rule, "* glemira_open.spice: the filter with its CM loops brought out", rule,
             "* typed out by scripts/open_loops.py from spice/glemira.spice,",
             "* spice/glemira_biquad.spice and benches/fixture.spice", "",
             *open_biquad(biquad), "", *open_top(top), "", *open_fixture(fixture)]
    return "\n".join(wrapped(line) if len(line) > WIDTH and not line.startswith("*") else line for line in parts) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches/glemira_open.spice"
    target.write_text(text())
