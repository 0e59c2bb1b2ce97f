#!/usr/bin/env python3
# =============================================================================
# glemira_cmfb.py: types out the common-mode feedback leaf, glemira_cmfb
# =============================================================================
import sys

from xdraw import Sheet, res_length

PINS = {"outp": "left", "outn": "left", "vcm": "left", "vcmfb": "right", "vbp_a": "right",
        "vdd": "top", "vss": "bottom"}
SENSE_SEGMENTS = 10
SENSE = (0.35, 400)
R4_LENGTH = res_length(0.13 / 12e-6, 1.41)    # as R4A of the cascode
MT = (8, 4, 1)
MP = (16, 4, 2)
PAIR = (4, 1, 2)
DIODE = (4.2, 2, 1)
MIRROR = (4, 2, 1)
MD = (4, 1, 1)
TAIL_SMALL = (0.42, 20, 1)
INT_PAIR = (6, 6, 1)
INT_LOAD = (1, 4, 1)
INT_STAGE = (2, 4, 2)
TRIM_PAIR = (4, 1, 1)
TRIM_DIODE = (1, 1, 1)
TRIM_MIRROR = (4, 1, 4)
CI = (8.5, 8.5)


def draw(folder):
    sheet = Sheet("glemira_cmfb", "common-mode feedback of one integrator node", "glemira_cmfb.py")
    sheet.ports(PINS)

    sheet.title("Sense", 0, -400)
    for column, (side, node) in enumerate((("P", "outp"), ("N", "outn"))):
        x = 40 + 420 * column
        chain = [node] + [f"r{side.lower()}{index}" for index in range(1, SENSE_SEGMENTS)] + ["vs"]
        for index in range(SENSE_SEGMENTS):
            note = "10 x 400 um, 3.7 MOhm a side: alpha at ff_hot" if index == 0 else None
            sheet.res(f"RS{side}{index}", x, -200 + 160 * index, chain[index], chain[index + 1], *SENSE, note)
        sheet.mim(f"CB{side}", x + 220, -200, "vs", node, 11.3, 11.3,
                  "0.26 pF, bottom plate on the node:\nvs follows the node inside the loop band")

    sheet.title("Error pair", 1000, -400)
    sheet.fet("MT", "pfet_01v8", 1040, -200, "tp", "vbp_a", "vdd", "vdd", *MT, "one 8 x 4 um source finger, 2 uA")
    sheet.fet("MA", "pfet_01v8_lvt", 1040, -20, "da", "vs", "tp", "tp", *PAIR,
              "two 2/1 um fingers at 1 uA: its gm sets\nthe loop crossover, its gate loads vs little")
    sheet.fet("MB", "pfet_01v8_lvt", 1040, 160, "db", "vcm", "tp", "tp", *PAIR, "matches MA")
    sheet.fet("MNA", "nfet_01v8", 1040, 340, "da", "da", "vss", "vss", *DIODE,
              "4.2/2 um, a quarter of the mismatch of\n2.1/1 that the trim must take up; da sits\n0.27 V under tp at x_ff_lowv")
    sheet.fet("MNB", "nfet_01v8", 1040, 520, "db", "db", "vss", "vss", *DIODE, "same drain voltage as MA")
    sheet.fet("MNM", "nfet_01v8", 1040, 700, "vcmfb", "da", "vss", "vss", *MIRROR,
              "4.0 against 4.2 um: MD takes 5% more at\nbalance, which centres the node error\nover the corners")

    sheet.title("M4 replica", 1600, -400)
    sheet.mim("CF", 1440, -200, "vs", "vcmfb", 6.5, 6.5,
              "88 fF feedforward, bottom plate on vcmfb:\nits zero cancels the vcmfb pole, which\nM4B doubles in range B")
    sheet.fet("MP", "pfet_01v8", 1640, -200, "vcmfb", "vbp_a", "vdd", "vdd", *MP, "two source fingers, 4 uA")
    sheet.fet("MDA", "nfet_01v8", 1640, -20, "vcmfb", "vcmfb", "md", "vss", *MD,
              "two M4A fingers in series over four R4:\nM4A at a quarter of its current, within\n0.3% over the corners")
    sheet.fet("MDB", "nfet_01v8", 1640, 160, "md", "vcmfb", "sd1", "vss", *MD, "lower half of the pair, linear region")
    for index in range(4):
        top = f"sd{index + 1}"
        bottom = f"sd{index + 2}" if index < 3 else "vss"
        sheet.res(f"RD{index}", 1660 + 260 * index, 340, top, bottom, 1.41, R4_LENGTH,
                  "four R4 in series, 0.13 V at 3 uA" if index == 0 else None)
    sheet.text("MD carries the 4 uA of MP less the MNM current, 3 uA at balance, so each M4A\n"
               "takes 12 uA with the node at vcm. The span of MD, 2 to 4 uA, is the authority\n"
               "of the proportional path. The trim below moves at most 0.33 uA, so that\n"
               "path can always bring the node back, whatever the integrator holds.", 1600, 560)

    sheet.title("Integrator", 1000, 1000)
    sheet.fet("MTI0", "pfet_01v8", 1040, 1200, "tis", "vbp_a", "vdd", "vdd", *TAIL_SMALL,
              "two 0.42 x 20 um in series, 32 nA at tt:\nnarrow fingers carry twice their share")
    sheet.fet("MTI1", "pfet_01v8", 1040, 1380, "ti", "vbp_a", "tis", "vdd", *TAIL_SMALL, "saturated half of the stack")
    sheet.fet("MIA", "pfet_01v8_lvt", 1040, 1560, "ia", "vcm", "ti", "ti", *INT_PAIR,
              "weak inversion at 16 nA; 36 um2 of gate:\nits offset moves the settled node error")
    sheet.fet("MIB", "pfet_01v8_lvt", 1440, 1560, "ib", "vs", "ti", "ti", *INT_PAIR, "matches MIA, gate on vs")
    sheet.fet("MNIA", "nfet_01v8", 1040, 1740, "ia", "ia", "vss", "vss", *INT_LOAD,
              "small gates keep the pole at ib\nabove 1 MHz")
    sheet.fet("MNIB", "nfet_01v8", 1440, 1740, "ib", "ia", "vss", "vss", *INT_LOAD)
    sheet.fet("MPS0", "pfet_01v8", 1040, 1920, "pss", "vbp_a", "vdd", "vdd", *TAIL_SMALL, "as MTI0 and MTI1")
    sheet.fet("MPS1", "pfet_01v8", 1040, 2100, "q", "vbp_a", "pss", "vdd", *TAIL_SMALL)
    sheet.fet("MNS", "nfet_01v8", 1440, 2100, "q", "ib", "vss", "vss", *INT_STAGE,
              "two MNIA fingers at twice the current:\nib rests at ia, so the stages add no offset")
    sheet.mim("CI", 1840, 1200, "ib", "q", *CI,
              "0.15 pF Miller, bottom plate on q: the\nintegral path meets the proportional one\n"
              "near 140 kHz at tt, over eight times\nunder the crossover at every corner")

    sheet.title("Trim", 2200, 1000)
    sheet.fet("MTQ", "pfet_01v8", 2240, 1200, "tq", "vbp_a", "vdd", "vdd", *TAIL_SMALL, "65 nA at tt")
    sheet.fet("MQA", "pfet_01v8_lvt", 2240, 1380, "ta", "q", "tq", "tq", *TRIM_PAIR,
              "weak inversion: full steering within\n0.1 V of vcm")
    sheet.fet("MQB", "pfet_01v8_lvt", 2240, 1560, "tb", "vcm", "tq", "tq", *TRIM_PAIR)
    sheet.fet("MNTA", "nfet_01v8_lvt", 2240, 1740, "ta", "ta", "vss", "vss", *TRIM_DIODE,
              "lvt diodes keep MQA and MQB\nsaturated at x_ff_lowv")
    sheet.fet("MNTB", "nfet_01v8_lvt", 2240, 1920, "tb", "tb", "vss", "vss", *TRIM_DIODE)
    sheet.fet("MNTM", "nfet_01v8_lvt", 2640, 1740, "vcmfb", "ta", "vss", "vss", *TRIM_MIRROR,
              "four diode fingers: up to 4 I(MTQ)\nout of vcmfb")
    sheet.fet("MNTD", "nfet_01v8_lvt", 2640, 1920, "da", "tb", "vss", "vss", *TRIM_MIRROR,
              "takes up to 4 I(MTQ) from MNA, so MNM\nsinks less: the trim is centred on zero")

    sheet.title("Wire loads", 3200, -400)
    internal = ["vs", "tp", "da", "db", "md", "sd1", "sd2", "sd3", "sd4"]
    internal += [f"r{side}{index}" for side in "pn" for index in range(1, SENSE_SEGMENTS)]
    internal += ["tis", "ti", "ia", "ib", "pss", "q", "tq", "ta", "tb"]
    for index, net in enumerate(internal):
        sheet.wire_load(f"CW{index}", 3240 + 260 * (index // 7), -200 + 140 * (index % 7), net)
    sheet.write(folder, PINS)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
