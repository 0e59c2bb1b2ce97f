#!/usr/bin/env python3
# =============================================================================
# glemira_cascode.py: types out the folded-cascode leaf, glemira_cascode
# =============================================================================
import sys

from xdraw import Sheet, res_length

PINS = {"sump": "left", "sumn": "left", "outp": "left", "outn": "left", "vcmfb": "left", "vbm_a": "right",
        "vbm_b": "right", "vpc": "right", "vnc_a": "right", "vnc_b": "right", "rb": "right", "rbn": "right",
        "vdd": "top", "vss": "bottom"}
SIZES = ("* R7 drops 0.25 V and R4 0.13 V at the branch current of 12 uA\n"
         ".param ibranch = 12e-6\n"
         f".param lr7 = '{res_length('0.25/ibranch', 1.41)}'\n"
         f".param lr4 = '{res_length('0.13/ibranch', 1.41)}'")
M7 = (48, 4, 6)
M7B = (12, 1, 6)
M6 = (24, 0.6, 6)
M5 = (8, 0.26, 2)
M4 = (8, 1, 2)
MC = (2, 0.75, 1)


def draw(folder):
    sheet = Sheet("glemira_cascode", "folded cascode of one integrator node", "glemira_cascode.py")
    sheet.ports(PINS)
    sheet.code(SIZES, -700, -250)

    for side, x, out, summing, top in (("P", 0, "outp", "sump", "xp"), ("N", 900, "outn", "sumn", "xn")):
        first = side == "P"
        low = side.lower()
        sheet.title(f"{out} side", x - 40, -520)
        sheet.res(f"R7A{side}", x + 20, -220, "vdd", f"s7a{low}", 1.41, "lr7", "0.25 V: M7 noise and mismatch" if first else None)
        sheet.res(f"R7B{side}", x + 420, -220, "vdd", f"s7b{low}", 1.41, "lr7")
        sheet.fet(f"M7A{side}", "pfet_01v8_lvt", x, 0, top, "vbm_a", f"s7a{low}", "vdd", *M7,
                  "8 x 4 um fingers at 2 uA\nlvt: gate above ground at ss_cold" if first else None)
        sheet.fet(f"M7B{side}", "pfet_01v8_lvt", x + 400, 0, top, "vbm_b", f"s7b{low}", "vdd", *M7B,
                  "2 x 1 um fingers at 2 uA, off in range A\nsmall gate charge: on with M4B" if first else None)
        sheet.fet(f"M6{side}", "pfet_01v8_lvt", x, 220, out, "vpc", top, "vdd", *M6,
                  "4 x 0.6 um fingers, 1 uA/um in range B\nlvt: vpc stays above ground at ss_cold" if first else None)
        sheet.fet(f"M5A{side}", "nfet_01v8", x, 440, out, "vnc_a", summing, "vss", *M5,
                  "gm/ID 20 at 12 uA: phf over 200 MHz" if first else None)
        sheet.fet(f"M5B{side}", "nfet_01v8", x + 400, 440, out, "vnc_b", summing, "vss", *M5,
                  "gate at vss in range A" if first else None)
        sheet.fet(f"M4A{side}", "nfet_01v8", x, 660, summing, "vcmfb", f"s4a{low}", "vss", *M4,
                  "4 x 1 um fingers, L for flicker" if first else None)
        sheet.fet(f"M4B{side}", "nfet_01v8", x + 400, 660, summing, "g4b", f"s4b{low}", "vss", *M4)
        sheet.res(f"R4A{side}", x + 20, 880, f"s4a{low}", "vss", 1.41, "lr4", "0.13 V: sink noise" if first else None)
        sheet.res(f"R4B{side}", x + 420, 880, f"s4b{low}", "vss", 1.41, "lr4")
        sheet.fet(f"MC{side}", "nfet_01v8", x, 1100, summing, "rbn", summing, "vss", *MC,
                  "Inverted in range A only, so C_x stays\nthe same when M5B and M4B switch off" if first else None)

    sheet.title("M4B gate switch", 1800, -300)
    sheet.fet("MSN", "nfet_01v8", 1800, 0, "vcmfb", "rb", "g4b", "vss", 1, 0.15, 1)
    sheet.fet("MSP", "pfet_01v8_lvt", 1800, 220, "g4b", "rbn", "vcmfb", "vdd", 2, 0.35, 1,
              "lvt: vcmfb near 0.8 V at ss_cold")
    sheet.fet("MSD", "nfet_01v8", 1800, 440, "g4b", "rbn", "vss", "vss", 1, 0.5, 1, "holds M4B off in range A")

    sheet.title("wire load estimates", 1800, 700)
    loads = (("sump", "3f"), ("sumn", "3f"), ("outp", "4f"), ("outn", "4f"), ("xp", "2f"), ("xn", "2f"),
             ("g4b", "3f"), ("s4ap", "2f"), ("s4bp", "2f"), ("s4an", "2f"), ("s4bn", "2f"),
             ("s7ap", "2f"), ("s7bp", "2f"), ("s7an", "2f"), ("s7bn", "2f"))
    for index, (net, value) in enumerate(loads):
        sheet.wire_load(f"CW{index}", 1800 + 140 * (index % 6), 880 + 220 * (index // 6), net, value)
    sheet.write(folder, PINS)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
