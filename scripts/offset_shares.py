#!/usr/bin/env python3
# =============================================================================
# offset_shares.py: splits the filter's output offset among its input pairs
# =============================================================================
# The kit's mismatch term of a device goes as 1/sqrt(w*l*mult), and mult
# scales nothing else, so mult=1e12 on an instance removes its mismatch while
# every draw of a seed stays where it was. This script takes the offset deck
# of one mismatch sample (a folder of `signoff sim signoff/glemira.toml offset
# --samples 1`), keeps the draws of one group of input pairs at a time, and
# prints the operating-point output offsets of each group and seed:
#
#   s1.gm1 ... s2.gm4   input pair of that transconductor of a section, I and Q
#   s1.int1 ... s2.int2 input pairs of the Gc parts of that integrator pair
#
# Every other device of the filter is held at its nominal value, so the
# groups add up to the pairs' share of the offset, not to the whole of it.
#
#   scripts/offset_shares.py SAMPLE_DIR OUT_DIR SEEDS GROUP[+GROUP],...
#   scripts/offset_shares.py build/sim/spec/offset/tt_sample_1 build/shares 1,2,3 all,s2.int2
#
# Prints one line a seed and group: the I and Q output offsets and the I and
# Q offsets between the sections (mV). The seed replaces the sample's own.
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PAIR = ("xmpa", "xmna", "xmpb", "xmnb")
GROUPS = [f"s{s}.{g}" for s in (1, 2) for g in ("gm1", "gm2", "gq", "gm4", "int1", "int2")]
CONTROL = """.control
set num_threads=1
optran 1 1 1 1u 1m 0
op
print v(out_i_p)-v(out_i_n) v(out_q_p)-v(out_q_n) v(xdut.mid_i_p)-v(xdut.mid_i_n) v(xdut.mid_q_p)-v(xdut.mid_q_n)
.endc
"""


def cells_with_switches(text):
    """Pair devices take their mult from a parameter of their subcircuit;
    every other kit device loses its mismatch."""
    out, sub = [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            sub = fields[1]
            line += {"glemira_ota": " mmp=1", "glemira_integrator": " mmgc=1"}.get(sub, "")
        elif fields and fields[0].lower() == ".ends":
            sub = None
        elif sub and fields and fields[0][0] in "Xx" and "sky130_fd_pr__" in line and "cap_mim" not in line:
            terminals = " ".join(fields[1:5])
            if sub == "glemira_ota" and fields[0].lower() in PAIR:
                line += " mult={mmp}"
            elif sub == "glemira_integrator" and "pfet_01v8_lvt" in line and "xgc" in terminals:
                line += " mult={mmgc}"
            else:
                line += " mult=1e12"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(run, keep, seed):
    biquad = re.search(r"\.subckt glemira_biquad .*?\.ends glemira_biquad\n", run, re.S)[0]
    copies = ""
    for section in (1, 2):
        lines = []
        for line in biquad.replace("glemira_biquad", f"glemira_biquad_{section}").splitlines():
            fields = line.split()
            if fields and fields[0].startswith("xg"):
                name = fields[0][1:].rsplit("_", 1)[0]
                line += " mmp=" + ("1" if f"s{section}.{name}" in keep else "1e12")
            if fields and fields[0] in ("xint1", "xint2"):
                line += " mmgc=" + ("1" if f"s{section}.{fields[0][1:]}" in keep else "1e12")
            lines.append(line)
        copies += "\n".join(lines) + "\n"
    text = re.sub(r"\.control.*?\.endc\n", CONTROL, run.replace(biquad, copies), flags=re.S)
    for section in (1, 2):
        text = re.sub(rf"^(xsec{section} .*?)glemira_biquad\b", rf"\g<1>glemira_biquad_{section}", text,
                      flags=re.M | re.S)
    return re.sub(r"\.option seed=\d+", f".option seed={seed}", text)


def main(argv):
    if len(argv) != 4:
        print("usage: offset_shares.py SAMPLE_DIR OUT_DIR SEEDS GROUP[+GROUP],...", file=sys.stderr)
        return 2
    sample, out, seeds, tags = argv
    run = open(os.path.join(sample, "run.sp")).read()
    cells = cells_with_switches(open(os.path.join(sample, "cells.spice")).read())

    def job(item):
        seed, tag = item
        keep = set(GROUPS) if tag == "all" else set(tag.split("+"))
        unknown = keep - set(GROUPS)
        if unknown:
            raise SystemExit(f"unknown group {sorted(unknown)}")
        folder = os.path.join(out, f"s{seed}_{tag}")
        os.makedirs(folder, exist_ok=True)
        open(os.path.join(folder, "cells.spice"), "w").write(cells)
        open(os.path.join(folder, ".spiceinit"), "w").write("set ngbehavior=hsa\nset ng_nomodcheck\n")
        open(os.path.join(folder, "run.sp"), "w").write(deck(run, keep, seed))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        values = re.findall(r"= *([-+0-9.eE]+)", "\n".join(
            line for line in done.stdout.splitlines() if line.lstrip().startswith("v(")))
        if done.returncode or len(values) != 4:
            raise SystemExit(f"seed {seed}, {tag}: no operating point (see {folder})")
        return seed, tag, [float(value) * 1e3 for value in values]

    items = [(int(seed), tag) for seed in seeds.split(",") for tag in tags.split(",")]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        for seed, tag, values in pool.map(job, items):
            print(seed, tag, " ".join(f"{value:8.3f}" for value in values), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
