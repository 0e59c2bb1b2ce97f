#!/usr/bin/env python3
# =============================================================================
# glemira_bias.py: types out the bias distribution leaf, glemira_bias
# =============================================================================
import sys

from xdraw import Sheet

PINS = {"iref": "left", "range_b": "left", "vcm": "left", "rb": "left", "rbn": "left",
        "vbp_a": "right", "vbp_b": "right", "vbm_a": "right", "vbm_b": "right", "vbn_a": "right", "vbn_b": "right", "vpc": "right",
        "vnc_a": "right", "vnc_b": "right", "vdd": "top", "vss": "bottom"}
PORT_ORDER = ["vdd", "vss", "iref", "range_b", "vcm", "vbp_a", "vbp_b", "vbm_a", "vbm_b", "vbn_a", "vbn_b", "vpc",
              "vnc_a", "vnc_b", "rb", "rbn"]
SOURCE = "8 x 4 um fingers at 2 uA, as the transconductor tails"


def draw(folder):
    sheet = Sheet("glemira_bias", "bias distribution, range select and V_CM", "glemira_bias.py")
    sheet.ports(PORT_ORDER)
    sheet.text("Every device on a shared line copies the finger of the devices that it biases.", -700, -820, 0.3)

    sheet.title("Reference input", 0, -400)
    sheet.fet("MN0", "nfet_01v8", 0, -200, "iref", "iref", "vss", "vss", 20, 2, 10, "iref diode, 10 uA, L 2 for low CLM")
    sheet.fet("MN1", "nfet_01v8", 0, 20, "vbp_a", "iref", "vss", "vss", 16, 2, 8, "8 uA into the PMOS reference")
    sheet.fet("MN2", "nfet_01v8", 0, 240, "vpc", "iref", "vss", "vss", 16, 2, 8, "8 uA into the cascode reference")
    sheet.fet("MN3", "nfet_01v8", 0, 460, "vbm_a", "iref", "vss", "vss", 16, 2, 8, "8 uA into the M7 reference")

    sheet.title("PMOS lines", 600, -400)
    sheet.fet("MPR", "pfet_01v8", 600, -200, "pr_d", "vbp_a", "vdd", "vdd", 32, 4, 4, f"four {SOURCE}")
    sheet.fet("MPRC", "pfet_01v8_lvt", 600, 20, "vbp_a", "vpc", "pr_d", "vdd", 8, 0.6, 2,
              "M6 finger at 1 uA/um: holds MPR\nat the M7 drain voltage")
    sheet.res("RPC", 620, 240, "vdd", "pc_top", 1, 211, "68.8 kOhm: 0.55 V at 8 uA, so M7\nkeeps 0.30 V under its 0.25 V R7")
    sheet.fet("MPC", "pfet_01v8_lvt", 600, 460, "vpc", "vpc", "pc_top", "vdd", 8, 0.6, 2, "M6 replica diode, lvt, 1 uA/um")

    sheet.title("M7 line", 600, 700)
    sheet.res("RMR", 620, 900, "vdd", "mr_s", 1.41, 134.8, "31.3 kOhm: 0.25 V at 8 uA, as R7")
    sheet.fet("MMR", "pfet_01v8_lvt", 600, 1120, "mr_d", "vbm_a", "mr_s", "vdd", 32, 4, 4, "four M7 fingers, 8 uA")
    sheet.fet("MMRC", "pfet_01v8_lvt", 600, 1340, "vbm_a", "vpc", "mr_d", "vdd", 8, 0.6, 2, "as MPRC")

    sheet.title("Summing-node lines", 1200, -400)
    sheet.fet("MPN", "pfet_01v8", 1200, -200, "pn_d", "vbp_a", "vdd", "vdd", 48, 4, 6, "six source fingers, 12 uA")
    sheet.fet("MPNC", "pfet_01v8_lvt", 1200, 20, "vnc_a", "vpc", "pn_d", "vdd", 12, 0.6, 3, "cascode, as MPRC")
    sheet.fet("MNC", "nfet_01v8", 1200, 240, "vnc_a", "vnc_a", "nsum", "vss", 8, 0.26, 2,
              "M5 replica diode at the M5 size and current")
    sheet.res("RSUM", 1220, 460, "nsum", "vss", 1, 87,
              "28 kOhm: V_SUM 0.335 V at 12 uA,\ntracks the M4 source resistors")

    sheet.title("Sink line: one transconductor column", 1800, -400)
    sheet.fet("MPB", "pfet_01v8", 1800, -200, "tn", "vbp_a", "vdd", "vdd", 48, 4, 6, "six tail fingers, 12 uA")
    sheet.fet("MPP", "pfet_01v8_lvt", 1800, 20, "vbn_a", "vcm", "tn", "tn", 26.64, 1, 12,
              "pair fingers at vcm: the tail\nsits at its own V_SD")
    sheet.fet("MNB5", "nfet_01v8", 1800, 240, "vbn_a", "vnc_a", "xsum", "vss", 8, 0.26, 2,
              "M5 replica: holds MNB drain at V_SUM")
    sheet.fet("MNB", "nfet_01v8", 1800, 460, "xsum", "vbn_a", "sb", "vss", 12, 1, 12, "twelve sink fingers of 1/1 um")
    sheet.res("RSB", 1820, 680, "sb", "vss", 2.85, 93.71, "130 kOhm / 12, as the sink resistors")

    sheet.title("Common-mode reference", 2400, -400)
    chain = ["vdd", "vt1", "vt2", "vt3", "vt4", "vt5", "vt6", "vcm", "vb1", "vb2", "vss"]
    for index in range(10):
        note = {0: "seven top units of 64 kOhm", 7: "three bottom units: V_CM = 0.3 vdd"}.get(index)
        name = f"RT{index + 1}" if index < 7 else f"RB{index - 6}"
        sheet.res(name, 2420 + 300 * (index // 4), -200 + 160 * (index % 4), chain[index], chain[index + 1], 1, 196, note)
    sheet.mim("CVCM", 3020, 280, "vcm", "vss", 30, 30, "1.8 pF bypass")

    sheet.title("Range select", 3600, -400)
    sheet.fet("MI1N", "nfet_01v8", 3600, -200, "rbn", "range_b", "vss", "vss", 1, 0.15, 1, "input inverter")
    sheet.fet("MI1P", "pfet_01v8", 3900, -200, "rbn", "range_b", "vdd", "vdd", 2, 0.15, 1)
    sheet.fet("MI2N", "nfet_01v8", 3600, 20, "rb", "rbn", "vss", "vss", 1, 0.15, 1, "drives every range switch")
    sheet.fet("MI2P", "pfet_01v8", 3900, 20, "rb", "rbn", "vdd", "vdd", 2, 0.15, 1)
    switches = (("vbp", "MSP", "MUPB", "pfet_01v8", "vdd", "rb"),
                ("vbn", "MSN", "MDNB", "nfet_01v8", "vss", "rbn"),
                ("vnc", "MSC", "MDCB", "nfet_01v8", "vss", "rbn"),
                ("vbm", "MSM", "MUMB", "pfet_01v8", "vdd", "rb"))
    for row, (line, switch, hold, model, rail, gate) in enumerate(switches):
        y = 240 + 220 * row
        sheet.fet(f"{switch}N", "nfet_01v8", 3600, y, f"{line}_a", "rb", f"{line}_b", "vss", 2, 0.15, 1,
                  f"{line}_b gate, on in range B" if row == 0 else None)
        sheet.fet(f"{switch}P", "pfet_01v8", 3900, y, f"{line}_a", "rbn", f"{line}_b", "vdd", 2, 0.15, 1)
        sheet.fet(hold, model, 4200, y, f"{line}_b", gate, rail, rail, 1, 0.15, 1,
                  "holds slice B off in range A" if row == 0 else None)

    sheet.title("Wire loads", 4800, -400)
    internal = ["iref", "pr_d", "pc_top", "pn_d", "nsum", "tn", "xsum", "sb", "mr_s", "mr_d",
                "vt1", "vt2", "vt3", "vt4", "vt5", "vt6", "vb1", "vb2"]
    for index, net in enumerate(internal):
        sheet.wire_load(f"CW{index}", 4840 + 260 * (index // 7), -200 + 140 * (index % 7), net,
                        "5f" if net.startswith("v") or net == "iref" else "2f")
    sheet.write(folder, {pin: PINS[pin] for pin in PORT_ORDER})


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
