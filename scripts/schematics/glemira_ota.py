#!/usr/bin/env python3
# =============================================================================
# glemira_ota.py: types out the transconductor leaf, glemira_ota
# =============================================================================
import sys

from xdraw import Sheet, res_length

PINS = {"inp": "left", "inn": "left", "outp": "left", "outn": "left", "vbp_a": "right", "vbp_b": "right",
        "vbn_a": "right", "vbn_b": "right", "vdd": "top", "vss": "bottom"}
SIZES = ("* n fingers per device, 2 uA per tail finger\n"
         ".param n = 'max(1, nint(tail*units*8.8))'\n"
         ".param itail = '2e-6*n'\n"
         "* R from 1/Gm = 2/gm + nb*R, with cq = 2*itail/gm and nb = 1.2326 fitted at tt;\n"
         "* cq is 0.3475 V for 2.22/1 um fingers and an instance sets it for others\n"
         ".param rdeg = '(1/(units*17.6e-6) - cq/itail)/1.2326'\n"
         f".param lrdeg = '{res_length('rdeg/2', 2.849)}'\n"
         "* sink degeneration of 0.13 V at tt\n"
         ".param rsink = '130e3/n'\n"
         f".param lrsink = '{res_length('rsink', 2.849)}'")


def draw(folder):
    sheet = Sheet("glemira_ota", "degenerated PMOS-input transconductor, two slices", "glemira_ota.py")
    sheet.ports(PINS)
    sheet.code(SIZES, -700, -250)
    sheet.text("units: Gm in Gu (17.6 uS per side)\ntail: tail current per Gm, volts\n"
               "pw, pl: input pair width and length scales\n"
               "cq: 2 itail/gm of the pair, V", -700, -330, 0.3)

    for index, slice_name in enumerate("ab"):
        x0 = -100 + 1500 * index
        tail, sp, sn, ssp, ssn = (f"{net}_{slice_name}" for net in ("tail", "sp", "sn", "ssp", "ssn"))
        vbp, vbn, up = f"vbp_{slice_name}", f"vbn_{slice_name}", slice_name.upper()
        sheet.title(f"slice {up}" + (", off in range A" if slice_name == "b" else ""), x0 - 60, -820)

        sheet.fet(f"MT{up}", "pfet_01v8", x0 + 300, -650, tail, vbp, "vdd", "vdd", "n*8", 4, "n",
                  "n fingers of 8/4 um, 2 uA each\nL 4: CLM against the replica, sigma(Gm)")
        sheet.wire_load(f"CT{up}", x0 + 720, -650, tail, "max(2e-15, (20 + 3*n)*1e-16)")

        sheet.res(f"RP{up}", x0 + 120, -450, tail, sp, 2.85, "lrdeg")
        sheet.res(f"RN{up}", x0 + 480, -450, tail, sn, 2.85, "lrdeg", "R/2 from each source, sets Gm")
        sheet.wire_load(f"CSP{up}", x0 + 720, -450, sp, "max(2e-15, (10 + 2*n)*1e-16)")
        sheet.wire_load(f"CSN{up}", x0 + 900, -450, sn, "max(2e-15, (10 + 2*n)*1e-16)")

        sheet.fet(f"MP{up}", "pfet_01v8_lvt", x0 + 100, -220, "outn", "inp", sp, tail, "n*2.22*pw", "pl", "n")
        sheet.fet(f"MN{up}", "pfet_01v8_lvt", x0 + 460, -220, "outp", "inn", sn, tail, "n*2.22*pw", "pl", "n",
                  "n fingers of 2.22pw/pl um, 1 uA each\ngm/ID 12 at tt with pw = pl = 1\n"
                  "pw and pl: offset against gate\nbodies on the tail node")

        sheet.fet(f"MSP{up}", "nfet_01v8", x0 + 100, 50, "outp", vbn, ssp, "vss", "n*1", 1, "n")
        sheet.fet(f"MSN{up}", "nfet_01v8", x0 + 460, 50, "outn", vbn, ssn, "vss", "n*1", 1, "n",
                  "n fingers of 1/1 um, 1 uA each\nreturn the tail current")
        sheet.res(f"RSP{up}", x0 + 120, 260, ssp, "vss", 2.85, "lrsink")
        sheet.res(f"RSN{up}", x0 + 480, 260, ssn, "vss", 2.85, "lrsink", "0.13 V degeneration: sink noise\nand mismatch")
        sheet.wire_load(f"CSSP{up}", x0 + 720, 260, ssp, "max(2e-15, (10 + n)*1e-16)")
        sheet.wire_load(f"CSSN{up}", x0 + 900, 260, ssn, "max(2e-15, (10 + n)*1e-16)")

    sheet.text("outp is the drain of the device whose gate is inn, so the\n"
               "current out of outp rises with v(inp) - v(inn)", -700, 450, 0.3)
    sheet.text("Slice B has no switch. In range A its tail and sinks are off, and its tail\n"
               "node settles near the summing node through the pair, so it cannot float up.", -700, 540, 0.3)
    sheet.write(folder, PINS, "units=1 tail=0.45 pw=1 pl=1 cq=0.3475")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
