#!/usr/bin/env python3
# =============================================================================
# glemira_bias.py: types out the bias distribution leaf, glemira_bias
# =============================================================================
import sys

from xdraw import Sheet, res_length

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
    sheet.text("Slice B lines have references of their own, so that a range change moves no charge on the\n"
               "slice A lines. The vbn_b column and the MLA lead current follow vbp_b, so the B sinks come on\n"
               "with the B tails and never behind them, because the common-mode loop takes up little excess current.\n"
               "Every switched line is driven to a rail in range A, so no line drifts after a change.",
               3600, -860, 0.3)

    sheet.title("Reference input", 0, -400)
    sheet.fet("MN0", "nfet_01v8", 0, -200, "iref", "iref", "vss", "vss", 20, 2, 10, "iref diode, 10 uA, L 2 for low CLM")
    sheet.fet("MN1", "nfet_01v8", 0, 20, "vbp_a", "iref", "vss", "vss", 16, 2, 8, "8 uA into the PMOS reference")
    sheet.fet("MN2", "nfet_01v8", 0, 240, "vpc", "iref", "vss", "vss", 16, 2, 8, "8 uA into the cascode reference")
    sheet.fet("MN3", "nfet_01v8", 0, 460, "vbm_a", "iref", "vss", "vss", 16, 2, 8, "8 uA into the M7 reference")

    sheet.title("PMOS lines", 600, -400)
    sheet.fet("MPR", "pfet_01v8", 600, -200, "pr_d", "vbp_a", "vdd", "vdd", 32, 4, 4, f"four {SOURCE}")
    sheet.fet("MPRC", "pfet_01v8_lvt", 600, 20, "vbp_a", "vpc", "pr_d", "vdd", 8, 0.6, 2,
              "M6 finger at 1 uA/um: holds MPR\nat the M7 drain voltage")
    sheet.res("RPC", 620, 240, "vdd", "pc_top", 1, res_length(0.57 / 8e-6, 1),
              "71.3 kOhm: 0.57 V at 8 uA, so M7B keeps\n50 mV over V_DSAT at ff_hot in range B")
    sheet.fet("MPC", "pfet_01v8_lvt", 600, 460, "vpc", "vpc", "pc_top", "vdd", 8, 0.6, 2, "M6 replica diode, lvt, 1 uA/um")

    sheet.title("M7 line", 600, 700)
    sheet.res("RMR", 620, 900, "vdd", "mr_s", 1.41, 134.8, "31.3 kOhm: 0.25 V at 8 uA, as R7")
    sheet.fet("MMR", "pfet_01v8_lvt", 600, 1120, "vbm_a", "vbm_a", "mr_s", "vdd", 32, 4, 4,
              "four M7 fingers, 8 uA, plain diode: a cascode\nleaves one of the pair in triode at ff, 1.62 V")

    sheet.title("Summing-node lines", 1200, -400)
    sheet.text("V_SUM is the drop of RSUM plus the V_GS of the MNX, MNXG pair over that of M5. The thin-oxide\n"
               "MNX alone rises with temperature and the thick-oxide MNXG falls with it and with process,\n"
               "so together they hold V_SUM near 0.35 V at ss_cold and under it at ff, 85 C, high passives.",
               1200, -320, 0.25)
    sheet.fet("MPN", "pfet_01v8", 1200, -200, "vnc_a", "vbp_a", "vdd", "vdd", 48, 4, 6,
              "six source fingers, 12 uA, no cascode:\nvnc_a sits too high for one")
    sheet.fet("MNX", "nfet_01v8", 1200, 20, "vnc_a", "vnc_a", "nsum", "vss", 0.75, 1, 1)
    sheet.fet("MNXG", "nfet_g5v0d10v5", 1500, 20, "vnc_a", "vnc_a", "nsum", "vss", 1, 0.5, 1,
              "12 uA between the two")
    sheet.res("RSUM", 1220, 240, "nsum", "vss", 1.41, res_length(0.155 / 12e-6, 1.41), "12.9 kOhm: 0.155 V at 12 uA")

    sheet.title("Sink line: one transconductor column", 1800, -400)
    sheet.fet("MPB", "pfet_01v8", 1800, -200, "tn", "vbp_a", "vdd", "vdd", 48, 4, 6, "six tail fingers, 12 uA")
    sheet.fet("MPP", "pfet_01v8_lvt", 1800, 20, "vbn_a", "vt6", "tn", "tn", 26.64, 1, 12,
              "pair fingers at 0.4 vdd, one divider unit\nover vcm: MPP stays saturated at ff\n"
              "and MPB sits at the V_SD of a Gc tail")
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

    sheet.title("vbp_b reference", 3600, -400)
    sheet.text("Slice B references are built from copies of the slice A\n"
               "devices, so that both fall in the same model bins.", 3600, -300, 0.25)
    for copy in (1, 2):
        x = 3600 + 300 * (copy - 1)
        first = copy == 1
        sheet.fet(f"MN1B{copy}", "nfet_01v8", x, -200, "n1b", "iref", "vss", "vss", 16, 2, 8,
                  "two MN1: 16 uA, tail approach" if first else None)
        sheet.fet(f"MPRB{copy}", "pfet_01v8", x, 240, "pr_db", "vbp_b", "vdd", "vdd", 32, 4, 4,
                  "two MPR" if first else None)
        sheet.fet(f"MPRCB{copy}", "pfet_01v8_lvt", x, 460, "vbp_b", "vpc", "pr_db", "vdd", 8, 0.6, 2,
                  "two MPRC" if first else None)
    sheet.fet("MSB1", "nfet_01v8", 3600, 20, "vbp_b", "rb", "n1b", "vss", 8, 0.15, 1, "W 8: drop under 5 mV")
    sheet.fet("MUPB", "pfet_01v8", 3600, 680, "vbp_b", "rb", "vdd", "vdd", 8, 0.5, 1, "tails off in range A\nL 0.5: leakage at 85 C")
    sheet.fet("MBPP", "pfet_01v8_lvt", 3600, 900, "zbp", "vbp_a", "vbp_b", "vdd", 8, 0.5, 2,
              "boost: pulls vbp_b down until it\nis one lvt threshold above vbp_a")
    sheet.fet("MBPN", "nfet_01v8", 3600, 1120, "zbp", "rb", "vss", "vss", 2, 1, 1)

    sheet.title("vbn_b column", 4200, -400)
    sheet.text("Five copies of the vbn_a column without its pair,\n"
               "which would couple the turn-on into vcm.", 4200, -300, 0.25)
    for copy in range(1, 6):
        x = 4200 + 300 * (copy - 1)
        first = copy == 1
        sheet.fet(f"MPBB{copy}", "pfet_01v8", x, -200, "tnb", "vbp_b", "vdd", "vdd", 48, 4, 6,
                  "as MPB, 60 uA in all" if first else None)
        sheet.fet(f"MNB5B{copy}", "nfet_01v8", x, 240, "vbn_b", "vnc_a", "xsumb", "vss", 8, 0.26, 2,
                  "as MNB5" if first else None)
        sheet.fet(f"MNBB{copy}", "nfet_01v8", x, 460, "xsumb", "vbn_b", "sbb", "vss", 12, 1, 12,
                  "as MNB" if first else None)
        sheet.res(f"RSBB{copy}", x + 20, 680, "sbb", "vss", 2.85, 93.71, "as RSB" if first else None)
    sheet.res("RDB", 4220, 20, "tnb", "vbn_b", 2.85, res_length(3.6e3, 2.849),
              "3.6 kOhm: MPBB at the tails' V_SD")
    sheet.fet("MDNB", "nfet_01v8", 4200, 900, "vbn_b", "rbn", "vss", "vss", 1, 8, 1,
              "L 8: B sinks fall with the B tails")
    sheet.fet("MLT", "pfet_01v8", 4200, 1120, "tl", "vbp_a", "vdd", "vdd", 8, 4, 1, "lead pair, 2 uA")
    sheet.fet("MLA", "pfet_01v8_lvt", 4200, 1340, "xsumb", "vbp_a", "tl", "tl", 2.22, 1, 1,
              "into xsumb, which lifts vbn_b as well\nand leaves MLA saturated at ff")
    sheet.fet("MDNX", "nfet_01v8", 4200, 1780, "xsumb", "rbn", "vss", "vss", 1, 0.5, 1,
              "takes the lead current in range A,\nso the B column carries none")
    sheet.fet("MLB", "pfet_01v8_lvt", 4200, 1560, "vss", "vbp_b", "tl", "tl", 22.2, 1, 10, "ten MLA fingers")

    sheet.title("vbm_b reference and vnc_b column", 5800, -400)
    sheet.fet("MN3B", "nfet_01v8", 5800, -200, "n3b", "iref", "vss", "vss", 16, 2, 8, "8 uA into the M7B reference")
    sheet.fet("MSB3", "nfet_01v8", 5800, 20, "vbm_b", "rb", "n3b", "vss", 4, 0.15, 1)
    sheet.res("RMRB", 5820, 240, "vdd", "mr_sb", 1.41, 134.8, "as RMR")
    sheet.fet("MMRB", "pfet_01v8_lvt", 5800, 460, "vbm_b", "vbm_b", "mr_sb", "vdd", 8, 1, 4,
              "four M7B fingers, 8 uA, diode as MMR")
    sheet.fet("MUMB", "pfet_01v8", 5800, 900, "vbm_b", "rb", "vdd", "vdd", 4, 0.5, 1, "M7B off in range A")
    sheet.fet("MBMP", "pfet_01v8_lvt", 5800, 1120, "zbm", "vbm_a", "vbm_b", "vdd", 8, 0.5, 2, "boost, as MBPP")
    sheet.fet("MBMN", "nfet_01v8", 5800, 1340, "zbm", "rb", "vss", "vss", 2, 1, 1)
    sheet.fet("MPNB", "pfet_01v8", 6400, -200, "vnc_b", "vbp_b", "vdd", "vdd", 48, 4, 6, "copy of the vnc_a column, 12 uA")
    sheet.fet("MNXB", "nfet_01v8", 6400, 20, "vnc_b", "vnc_b", "nsumb", "vss", 0.75, 1, 1)
    sheet.fet("MNXGB", "nfet_g5v0d10v5", 6700, 20, "vnc_b", "vnc_b", "nsumb", "vss", 1, 0.5, 1)
    sheet.res("RSUMB", 6420, 240, "nsumb", "vss", 1.41, res_length(0.155 / 12e-6, 1.41))
    sheet.fet("MDNC", "nfet_01v8", 6400, 460, "vnc_b", "rbn", "vss", "vss", 1, 0.5, 1,
              "holds M5B off in range A; a diode\nalone leaves vnc_b drifting for tens of us")

    sheet.title("Range select", 7000, -400)
    sheet.text("Each inverter is starved by a source from vbp_a and a sink from iref, so no level\n"
               "of range_b draws more than their current. An open pin reads range A.", 7000, -300, 0.25)
    sheet.res("RPD", 7020, -200, "range_b", "vss", 0.35, res_length(500e3, 0.35), "500 kOhm pull-down")
    stages = (("1", "range_b", "rs", (2, 4, 1), (1, 2, 1), "input stage, 0.5 uA"),
              ("2", "rs", "rb", (8, 4, 1), (4, 2, 2), "2 uA: rb and rbn swing in about 0.2 us"),
              ("3", "rb", "rbn", (8, 4, 1), (4, 2, 2), None))
    for column, (stage, source, out, upper, lower, note) in enumerate(stages):
        x = 7300 + 600 * column
        sheet.fet(f"MI{stage}S", "pfet_01v8", x, -200, f"ip{stage}", "vbp_a", "vdd", "vdd", *upper, note)
        sheet.fet(f"MI{stage}P", "pfet_01v8", x, 20, out, source, f"ip{stage}", "vdd", 1, 0.5, 1,
                  "L 0.5: leakage at ff, 85 C" if stage == "1" else None)
        sheet.fet(f"MI{stage}N", "nfet_01v8", x, 240, out, source, f"in{stage}", "vss", 0.5, 0.5, 1)
        sheet.fet(f"MI{stage}K", "nfet_01v8", x, 460, f"in{stage}", "iref", "vss", "vss", *lower)

    sheet.title("Wire loads", 9100, -400)
    internal = ["iref", "pr_d", "pc_top", "nsum", "tn", "xsum", "sb", "mr_s",
                "vt1", "vt2", "vt3", "vt4", "vt5", "vt6", "vb1", "vb2",
                "n1b", "pr_db", "zbp", "tnb", "xsumb", "sbb", "tl", "n3b", "mr_sb", "zbm",
                "nsumb", "rs", "ip1", "in1", "ip2", "in2", "ip3", "in3"]
    for index, net in enumerate(internal):
        sheet.wire_load(f"CW{index}", 9140 + 260 * (index // 7), -200 + 140 * (index % 7), net,
                        "5f" if net.startswith("v") or net == "iref" else "2f")
    sheet.write(folder, {pin: PINS[pin] for pin in PORT_ORDER})


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem")
