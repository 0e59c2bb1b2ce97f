# =============================================================================
# test_headroom.py: saturation margins from the netlist and ngspice's show
# =============================================================================

import numpy as np
import pytest

from conftest import write_operating_point, write_table
from glemira import benches, headroom
from glemira.data import MeasurementError

JUNCTION = "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1"
CELLS = f"""* cells
.subckt glemira_first vdd vss a rb
XMN a a s vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 {JUNCTION}
XMP a b vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1
+ {JUNCTION}
XMS s rb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 {JUNCTION}
XMC s a s vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 {JUNCTION}
XMO b b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 {JUNCTION}
XR1 vss s vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends
.subckt glemira_second vdd vss x units=1
XMT x x vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 {JUNCTION}
.ends
"""
DECK = """* deck
vsup vdd 0 {vdd}
xone vdd 0 node rb glemira_first
xtwo vdd 0 node glemira_second units=2
.end
"""
DEVICES = {
    "xone.xmn": ("nfet_01v8", 1e-6, 0.30, 0.10),
    "xone.xmp": ("pfet_01v8", -2e-6, 0.25, 0.20),
    "xone.xms": ("nfet_01v8", 5e-6, 0.001, 0.2),
    "xone.xmc": ("nfet_01v8", 0.0, 0.0, 0.1),
    "xone.xmo": ("pfet_01v8", 1e-12, 0.0, 0.1),
    "xtwo.xmt": ("nfet_01v8", 3e-6, 0.40, 0.15),
}


def show_text(devices):
    lines = []
    for name, (model, current, vds, vdsat) in devices.items():
        instance = name.split(".")[-1]
        lines += [f"m.{name}.msky130_fd_pr__{model}:", f"    model              = {instance}:nshort_model.37",
                  f"         id  {current:20.6e}", f"        vds  {vds:20.6f}", f"      vdsat  {vdsat:20.6f}"]
    return "\n".join(lines) + "\n"


def write_run(folder, devices_a=DEVICES, devices_b=DEVICES):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    (folder / "headroom_a.txt").write_text(show_text(devices_a))
    (folder / "headroom_b.txt").write_text(show_text(devices_b))
    sweep = np.linspace(0, 1, 201)
    current = 50e-6 + 90e-6 * (sweep > 0.5) + 3e-6 * np.exp(-((sweep - 0.6) / 0.01) ** 2)
    write_table(folder / "sweep.txt", "v-sweep", sweep, {"idd": current})
    write_operating_point(folder, ("a", "b"), errors=(2e-3,), nodes=1)


def test_margins_of_known_devices(tmp_path):
    write_run(tmp_path)
    cells, top = headroom.read_netlist(CELLS, DECK)
    least, skipped = headroom.margins(tmp_path / "headroom_a.txt", cells, top)
    assert least["glemira_first"][:2] == (pytest.approx(0.05), "xone.xmp")
    assert least["glemira_second"][:2] == (pytest.approx(0.25), "xtwo.xmt")
    assert skipped == {"gate on the range select (switch or logic)": ["xone.xms"],
                       "drain tied to source (MOS capacitor)": ["xone.xmc"],
                       "off (under 10 nA)": ["xone.xmo"]}


@pytest.mark.parametrize("worse", ["xone.xmn", "xone.xmp"])
def test_least_margin_in_either_order(tmp_path, worse):
    devices = dict(DEVICES)
    model, current, vds, vdsat = devices[worse]
    devices[worse] = (model, current, vdsat - 0.02, vdsat)
    write_run(tmp_path, devices, DEVICES)
    figures, notes = benches.headroom(tmp_path)
    assert figures["hr_first_a_mv"] == pytest.approx(-20.0)
    assert figures["hr_first_b_mv"] == pytest.approx(50.0)
    assert figures["hr_first_mv"] == pytest.approx(-20.0)
    assert figures["hr_second_mv"] == pytest.approx(250.0)
    assert figures["hr_min_mv"] == pytest.approx(-20.0)
    assert any(worse in line and "range A" in line for line in notes)
    assert figures["crowbar_ua"] == pytest.approx(3.0, rel=1e-2)
    assert figures["op_cm_err_b_mv"] == pytest.approx(2.0)


def test_reversed_sign_is_refused(tmp_path):
    devices = dict(DEVICES)
    devices["xone.xmp"] = ("pfet_01v8", -2e-6, -0.25, -0.20)
    write_run(tmp_path, devices)
    with pytest.raises(MeasurementError):
        benches.headroom(tmp_path)


def test_unlisted_transistor_fails(tmp_path):
    devices = {name: values for name, values in DEVICES.items() if name != "xtwo.xmt"}
    write_run(tmp_path, devices)
    with pytest.raises(MeasurementError):
        benches.headroom(tmp_path)


def test_garbled_listing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "headroom_b.txt").write_text(show_text(DEVICES).replace("0.400000", "?????????"))
    with pytest.raises(MeasurementError):
        benches.headroom(tmp_path)


def test_missing_netlist_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError):
        benches.headroom(tmp_path)


STACK = f"""* a long current source drawn as two devices in series
.subckt glemira_stack vdd vss out g
XMT0 mid g vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 {JUNCTION}
XMT1 out g mid vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 {JUNCTION}
XMX tap g vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 {JUNCTION}
XMY out g tap vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 {JUNCTION}
XR1 tap vss vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends
"""
STACK_DEVICES = {
    "xs.xmt0": ("pfet_01v8", -1e-6, 0.05, 0.20),
    "xs.xmt1": ("pfet_01v8", -1e-6, 0.40, 0.20),
    "xs.xmx": ("pfet_01v8", -1e-6, 0.06, 0.20),
    "xs.xmy": ("pfet_01v8", -1e-6, 0.40, 0.20),
}


def test_lower_half_of_a_stack_is_judged_by_its_upper_half(tmp_path):
    (tmp_path / "headroom_a.txt").write_text(show_text(STACK_DEVICES))
    cells, top = headroom.read_netlist(STACK, "xs vdd 0 out g glemira_stack\n")
    least, skipped = headroom.margins(tmp_path / "headroom_a.txt", cells, top)
    assert skipped == {"lower half of a series stack (judged by its upper half)": ["xs.xmt0"]}
    # the tap has a resistor on it, so that pair is no stack and its triode device counts
    assert least["glemira_stack"][:2] == (pytest.approx(-0.14), "xs.xmx")
