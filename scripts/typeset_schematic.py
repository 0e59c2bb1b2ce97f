#!/usr/bin/env python3
# =============================================================================
# typeset_schematic.py: xschem schematic and symbol from a device list
# =============================================================================
"""Types out an xschem schematic (.sch) and its symbol (.sym) from a short
device list, with every terminal tied to a net label and the sizing note of
each device printed beside it.

    python3 scripts/typeset_schematic.py xschem/glemira_bias.cell

The list holds one item a line (# starts a comment):

    cell glemira_bias
    ports vdd vss iref ...                    # symbol pin order
    params w5=10                              # optional symbol parameters
    column Reference                          # starts a new column of devices
    M0 nfet_01v8 iref iref vss vss W=20 L=2 nf=2 | iref diode, 0.5 uA/um
    R1 res_high_po top bottom vss W=1 L=92 | 30 kOhm
    C1 cap_mim_m3_1 vcm vss W=20 L=20 | vcm bypass
    CW1 wire vbp_a 5f | wire load estimate

MOS terminals are d g s b; resistors p m b; capacitors top bottom.
"""

import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr"
MOS_TEMPLATE = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
MOS_PINS = {"n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
CAP_PINS = {"top": (0, -30), "bottom": (0, 30)}
ROW = 140
COLUMN = 520


class ListError(Exception):
    pass


def parse(path):
    cell, ports, params, columns = None, [], "", []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "cell":
            cell = words[1]
        elif words[0] == "ports":
            ports = words[1:]
        elif words[0] == "params":
            params = " ".join(words[1:])
        elif words[0] == "column":
            columns.append((" ".join(words[1:]), []))
        else:
            if not columns:
                raise ListError(f"{path}:{number}: a device before the first column")
            body, _, note = line.partition("|")
            columns[-1][1].append((body.split(), note.strip(), number))
    if not cell or not ports:
        raise ListError(f"{path}: no cell or ports line")
    return cell, ports, params, columns


def label(x, y, net, name):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name={name} lab={net}}}"


def device(words, x, y, count, path, number):
    name, kind, rest = words[0], words[1], words[2:]
    nets = [word for word in rest if "=" not in word]
    sizes = " ".join(word for word in rest if "=" in word)
    lines = []
    if kind.startswith(("nfet", "pfet")):
        if len(nets) != 4:
            raise ListError(f"{path}:{number}: {name} needs d g s b")
        pins = MOS_PINS[kind[0]]
        lines.append(f"C {{{KIT}/{kind}.sym}} {x} {y} 0 0 {{name={name} {sizes} mult=1 {MOS_TEMPLATE} "
                     f"model={kind} spiceprefix=X}}")
        terminals = dict(zip("dgsb", nets))
    elif kind == "res_high_po":
        if len(nets) != 3:
            raise ListError(f"{path}:{number}: {name} needs p m b")
        pins = RES_PINS
        lines.append(f"C {{{KIT}/res_high_po.sym}} {x} {y} 0 0 {{name={name} {sizes} model=res_high_po "
                     f"spiceprefix=X mult=1}}")
        terminals = dict(zip("pmb", nets))
    elif kind == "cap_mim_m3_1":
        if len(nets) != 2:
            raise ListError(f"{path}:{number}: {name} needs top bottom")
        pins = CAP_PINS
        lines.append(f"C {{{KIT}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} {sizes} MF=1 "
                     f"model=cap_mim_m3_1 spiceprefix=X}}")
        terminals = dict(zip(("top", "bottom"), nets))
    elif kind == "wire":
        if len(nets) != 2:
            raise ListError(f"{path}:{number}: {name} needs a net and a value")
        pins = CAP_PINS
        lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={nets[1]}}}")
        terminals = {"top": nets[0], "bottom": "vss"}
    else:
        raise ListError(f"{path}:{number}: unknown device kind {kind}")
    for index, (pin, net) in enumerate(terminals.items()):
        dx, dy = pins[pin]
        lines.append(label(x + dx, y + dy, net, f"l{count}_{index}"))
    return lines


def schematic(cell, ports, columns, path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell}: typed out by scripts/typeset_schematic.py from xschem/{cell}.cell}} "
                 f"0 -200 0 0 0.5 0.5 {{}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{devices/iopin.sym}} {-200} {index * 40} 0 0 {{name=p{index} lab={port}}}")
    count = 0
    for column, (title, devices) in enumerate(columns):
        x = column * COLUMN
        lines.append(f"T {{{title}}} {x - 40} -120 0 0 0.4 0.4 {{}}")
        for row, (words, note, number) in enumerate(devices):
            y = row * ROW
            lines += device(words, x, y, count, path, number)
            if note:
                lines.append(f"T {{{note}}} {x + 60} {y - 10} 0 0 0.25 0.25 {{}}")
            count += 1
    return "\n".join(lines) + "\n"


def symbol(cell, ports, params):
    height = 20 * len(ports) + 20
    template = f"name=x1 {params}".strip()
    format_params = " ".join(f"{key}=@{key}" for key in re.findall(r"(\w+)=", params))
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname {format_params}"\ntemplate="{template}"\n}}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -60 -20 60 -20 60 {height} -60 {height} -60 -20 {{}}",
             f"T {{@symname}} -50 -40 0 0 0.3 0.3 {{}}",
             f"T {{@name}} 65 -40 0 0 0.2 0.2 {{}}"]
    for index, port in enumerate(ports):
        y = index * 20
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: typeset_schematic.py CELL_LIST", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        cell, ports, params, columns = parse(path)
        text = schematic(cell, ports, columns, path)
    except ListError as error:
        print(f"typeset_schematic: {error}", file=sys.stderr)
        return 1
    path.with_name(f"{cell}.sch").write_text(text)
    path.with_name(f"{cell}.sym").write_text(symbol(cell, ports, params))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
