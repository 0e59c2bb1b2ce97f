# =============================================================================
# xdraw.py: drawing primitives for the typed-out xschem leaf cells
# =============================================================================
"""Each leaf schematic is typed out by a short script in this folder: devices
on a grid, every terminal on a short wire that ends in a net label, and the
reason for each size in a text beside the device.
"""

import re
from pathlib import Path

KIT = "sky130_fd_pr"
VERSION = "v {xschem version=3.4.5 file_version=1.2}"
JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
RULE = "-" * 44


def res_length(ohms, width):
    """Drawn length of a res_high_po for a resistance at a width (um).

    The kit's resistor is 325 Ohm a square over L + 0.247 um, plus 115.1 Ohm of
    heads. A number gives a number; a SPICE expression gives an expression.
    """
    if isinstance(ohms, str):
        return f"({ohms} - 115.1)*{width}/325 - 0.247"
    return round((ohms - 115.1) * width / 325 - 0.247, 2)


def quoted(value):
    """A size as xschem writes it: plain numbers bare, expressions in quotes."""
    text = str(value)
    if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?", text, re.I):
        return text
    return f"\"'{text}'\""


class Sheet:
    def __init__(self, cell, banner, generator):
        self.cell = cell
        self.lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        rule = "-" * 60
        self.text(f"{rule}\n{cell}.sch: {banner}\n{rule}", -700, -900, 0.5)
        self.text(f"typed out by scripts/schematics/{generator}", -700, -780, 0.25)

    # ------------------------------------------------------------ primitives
    def text(self, value, x, y, size=0.25):
        self.lines.append(f"T {{{value}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, value, x, y):
        self.text(f"{RULE}\n{value}\n{RULE}", x, y, 0.4)

    def stub(self, x0, y0, x1, y1, net):
        self.labels += 1
        flip = 0 if x1 < x0 else 1
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")
        self.lines.append(f"C {{devices/lab_pin.sym}} {x1} {y1} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def ports(self, names, x=-700, y=-700):
        for index, name in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 40 * index} 0 0 {{name=p{index} lab={name}}}")

    def code(self, value, x, y):
        """Parameter cards inside the cell's .subckt."""
        self.lines.append(f"C {{devices/code_shown.sym}} {x} {y} 0 0 {{name=sizes only_toplevel=false value=\"{value}\"}}")

    # ------------------------------------------------------------ devices
    def fet(self, name, model, x, y, d, g, s, b, w, l, nf, note=None):
        self.lines.append(f"C {{{KIT}/{model}.sym}} {x} {y} 0 0 {{name={name} W={quoted(w)} L={quoted(l)} "
                          f"nf={quoted(nf)} mult=1 {JUNCTION} model={model} spiceprefix=X}}")
        top, bottom = (s, d) if model.startswith("pfet") else (d, s)
        self.stub(x + 20, y - 30, x + 20, y - 50, top)
        self.stub(x + 20, y + 30, x + 20, y + 50, bottom)
        self.stub(x - 20, y, x - 40, y, g)
        self.stub(x + 20, y, x + 40, y, b)
        if note:
            self.text(note, x + 90, y - 20)

    def res(self, name, x, y, p, m, w, l, note=None, body="vss"):
        self.lines.append(f"C {{{KIT}/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={quoted(w)} L={quoted(l)} "
                          f"model=res_high_po spiceprefix=X mult=1}}")
        self.stub(x, y - 30, x, y - 50, p)
        self.stub(x, y + 30, x, y + 50, m)
        self.stub(x - 20, y, x - 40, y, body)
        if note:
            self.text(note, x + 60, y - 20)

    def mim(self, name, x, y, top, bottom, w, l, note=None):
        self.lines.append(f"C {{{KIT}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={quoted(w)} L={quoted(l)} MF=1 spiceprefix=X}}")
        self.stub(x, y - 30, x, y - 50, top)
        self.stub(x, y + 30, x, y + 50, bottom)
        if note:
            self.text(note, x + 60, y - 20)

    def wire_load(self, name, x, y, net, value="2f"):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={quoted(value)}}}")
        self.stub(x, y - 30, x, y - 50, net)
        self.stub(x, y + 30, x, y + 50, "vss")
        self.text("wire load estimate", x + 30, y - 10, 0.2)

    # ------------------------------------------------------------ output
    def write(self, folder, pins, params=""):
        folder = Path(folder)
        (folder / f"{self.cell}.sch").write_text("\n".join(self.lines) + "\n")
        (folder / f"{self.cell}.sym").write_text(symbol(pins, params))


def symbol(pins, params=""):
    """A box with signal pins left, bias and control pins right, vdd on top and vss below.

    pins maps each pin to "left", "right", "top" or "bottom", in port order.
    """
    names = [pair.split("=")[0] for pair in params.split()]
    shown = " ".join(f"{name}=@{name}" for name in names)
    left = [pin for pin, side in pins.items() if side == "left"]
    right = [pin for pin, side in pins.items() if side == "right"]
    height = 40 * max(len(left), len(right), 2)
    lines = [VERSION, "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname {shown}"\ntemplate="name=x1 {params}"\n}}'.replace(" \"", "\""),
             "V {}", "S {}", "E {}",
             f"P 4 5 -80 -60 80 -60 80 {height - 40} -80 {height - 40} -80 -60 {{}}",
             "T {@symname} -70 -90 0 0 0.3 0.3 {}", "T {@name} 85 -80 0 0 0.2 0.2 {}"]
    if shown:
        lines.append(f"T {{{shown}}} -70 {height - 35} 0 0 0.2 0.2 {{}}")
    for pin, side in pins.items():
        if side in ("left", "right"):
            row = (left if side == "left" else right).index(pin)
            y = -40 + 40 * row
            edge, tip = (-80, -100) if side == "left" else (80, 100)
            lines += [f"B 5 {tip - 2.5} {y - 2.5} {tip + 2.5} {y + 2.5} {{name={pin} dir=inout}}",
                      f"L 4 {tip} {y} {edge} {y} {{}}",
                      f"T {{{pin}}} {edge + (5 if side == 'left' else -5)} {y - 6} 0 {0 if side == 'left' else 1} 0.2 0.2 {{}}"]
        else:
            edge, tip = (-60, -80) if side == "top" else (height - 40, height - 20)
            lines += [f"B 5 -2.5 {tip - 2.5} 2.5 {tip + 2.5} {{name={pin} dir=inout}}",
                      f"L 4 0 {tip} 0 {edge} {{}}",
                      f"T {{{pin}}} -10 {edge + (4 if side == 'top' else -20)} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"
