#!/usr/bin/env python3
# =============================================================================
# glemira_cmfb.py: types out the common-mode feedback leaf, glemira_cmfb
# =============================================================================
import sys

from xdraw import Sheet

PINS = {"outp": "left", "outn": "left", "vcm": "left", "vcmfb": "right", "vbp_a": "right",
        "vdd": "top", "vss": "bottom"}


def draw(folder):
    sheet = Sheet("glemira_cmfb", "common-mode feedback of one integrator node", "glemira_cmfb.py")
    sheet.ports(PINS)

    sheet.title("Sense", 0, -400)
    for column, (side, node) in enumerate((("P", "outp"), ("N", "outn"))):
        x = 40 + 420 * column
        chain = [node] + [f"r{side.lower()}{index}" for index in range(1, 5)] + ["vs"]
        for index in range(5):
            note = "5 x 800 um, 4.0 MOhm a side: alpha at ff_hot" if index == 0 else None
            sheet.res(f"RS{side}{index}", x, -200 + 160 * index, chain[index], chain[index + 1], 0.35, 800, note)
        sheet.mim(f"CB{side}", x + 220, -200, "vs", node, 11.3, 11.3,
                  "256 fF, bottom plate on the node: with the\ngate load of vs it sets the loop zero and margin")

    sheet.title("Error pair", 1000, -400)
    sheet.fet("MT", "pfet_01v8", 1040, -200, "tp", "vbp_a", "vdd", "vdd", 24, 4, 3, "three 8 x 4 um source fingers, 6 uA")
    sheet.fet("MA", "pfet_01v8_lvt", 1040, -20, "vcmfb", "vs", "tp", "tp", 8, 1, 4, "four units into vcmfb")
    sheet.fet("MB", "pfet_01v8_lvt", 1040, 160, "vcmfb", "vcm", "tp", "tp", 10, 1, 5, "five units into vcmfb")
    sheet.fet("MX", "pfet_01v8_lvt", 1040, 340, "vss", "vs", "tp", "tp", 2, 1, 1, "one unit dumped")
    sheet.text("MX is returned to vss so that vcmfb nets the signal of one unit\n"
               "while it carries nine tenths of the tail.", 1000, 440)

    sheet.title("M4 replica", 1600, -400)
    sheet.fet("MD", "nfet_01v8", 1640, -200, "vcmfb", "vcmfb", "sd", "vss", 2.4, 1, 1, "M4A at 0.3 of its width")
    sheet.res("RD", 1660, -20, "sd", "vss", 1.41, 159.1, "R4 x 3.4")

    sheet.title("Integrator", 2200, -400)
    sheet.fet("MAI", "pfet_01v8_lvt", 2240, -200, "q", "vs", "tp", "tp", 4, 8, 1, "70 nA each: low integral zero")
    sheet.fet("MBI", "pfet_01v8_lvt", 2240, -20, "n1", "vcm", "tp", "tp", 4, 8, 1, "matches MAI")
    sheet.fet("MN1", "nfet_01v8", 2240, 160, "n1", "n1", "vss", "vss", 0.84, 16, 1, "L 16 um: offset, output resistance")
    sheet.fet("MN2", "nfet_01v8", 2240, 340, "q", "n1", "vss", "vss", 0.84, 16, 1, "matches MN1")
    sheet.fet("M3", "nfet_01v8", 2240, 520, "vcmfb", "q", "vss", "vss", 5.04, 16, 6, "six MN1 fingers: q sits at n1")
    sheet.mim("CI", 2260, 700, "q", "vss", 20, 20, "0.8 pF")
    sheet.text("The integrator trims the current that M3 takes from vcmfb,\n"
               "so the node settles at vcm whatever the M4 to MD ratio.", 2200, 800)

    sheet.title("Wire loads", 2800, -400)
    internal = ["vs", "tp", "q", "n1", "sd"] + [f"r{side}{index}" for side in "pn" for index in range(1, 5)]
    for index, net in enumerate(internal):
        sheet.wire_load(f"CW{index}", 2840 + 260 * (index // 7), -200 + 140 * (index % 7), net)
    sheet.write(folder, PINS)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
