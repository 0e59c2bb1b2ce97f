# =============================================================================
# test_offset_shares.py: the deck edits of scripts/offset_shares.py
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_shares  # noqa: E402

CELLS = """.subckt glemira_integrator i_p i_n q_p q_n si_p si_n sq_p sq_n vdd vss
XM1 si_p q_n xgc_i_sp_a xgc_i_tail_a sky130_fd_pr__pfet_01v8_lvt w=186.48 l=1 nf=28
XM2 xcasc_i_xn vpc i_n vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=6
X3 i_p i_n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
.ends glemira_integrator
.subckt glemira_ota inp inn outp outn vbp_a vbp_b vbn_a vbn_b vdd vss units=1 tail=0.45
XMPA outn inp sp_a tail_a sky130_fd_pr__pfet_01v8_lvt L=1 W=2.22 nf=1
XMSPA outp vbn_a ssp_a vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends glemira_ota
"""

RUN = """* run
.option seed=1
.include cells.spice
.subckt glemira_biquad a b vss gq=1
xint1 n1 n2 vss glemira_integrator
xint2 n3 n4 vss glemira_integrator
xgm4_i n1 n2 vss glemira_ota units=1
.ends glemira_biquad
.subckt glemira vss
xsec1 a b vss glemira_biquad gq=1.848
xsec2 c d vss glemira_biquad gq=0.765
.ends glemira
.control
tran 1n 1u
.endc
.end
"""


def test_only_pair_devices_follow_their_switch():
    lines = offset_shares.cells_with_switches(CELLS).splitlines()
    assert lines[0].endswith(" mmgc=1")
    assert lines[1].endswith(" mult={mmgc}")        # Gc input pair
    assert lines[2].endswith(" mult=1e12")          # cascode device
    assert "mult" not in lines[3]                   # MIM has no mismatch term
    assert lines[6].endswith(" mult={mmp}")         # OTA input pair
    assert lines[7].endswith(" mult=1e12")          # OTA sink


def test_each_section_gets_its_own_switches():
    text = offset_shares.deck(RUN, {"s2.gm4", "s1.int2"}, 7)
    assert ".option seed=7" in text
    assert "xsec1 a b vss glemira_biquad_1 gq=1.848" in text
    assert "xsec2 c d vss glemira_biquad_2 gq=0.765" in text
    first = text.split(".subckt glemira_biquad_1")[1].split(".ends")[0]
    second = text.split(".subckt glemira_biquad_2")[1].split(".ends")[0]
    assert "xint1 n1 n2 vss glemira_integrator mmgc=1e12" in first
    assert "xint2 n3 n4 vss glemira_integrator mmgc=1\n" in first + "\n"
    assert "units=1 mmp=1e12" in first
    assert "units=1 mmp=1\n" in second + "\n"
    assert "\nop\n" in text and "tran 1n" not in text
