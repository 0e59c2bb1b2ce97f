# =============================================================================
# test_model.py: model parameters, impulse responses and the SystemVerilog model
# =============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import write_table
from glemira import model, model_decks, netlist
from glemira.data import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(4, np.log10(20e6), 200)
SWEEP = np.linspace(5e3, 8e6, 1600)


# ------------------------------------------------------------------ ideal filter

def ideal_values(key="a"):
    """The plan's ideal filter: C_T 5.6 pF, Gu = w_p C_T, Gc = 4 Gu, no loss or lag."""
    capacitance = 5.6e-12
    unit = 2 * math.pi * 0.5e6 * capacitance * (2 if key == "b" else 1)
    sizes = {"GM1_1": 1, "GM2_1": 1, "GQ_1": 1.848, "GM4_1": 1, "GM1_2": 1, "GM2_2": 1, "GQ_2": 0.765, "GM4_2": 1}
    values = {}
    for suffix in ("A", "B"):
        for name, units in sizes.items():
            values[f"{name}_{suffix}"] = units * unit
        for name in list(sizes) + ["GC_MAIN", "GC_CANCEL"]:
            values[f"{name}_TAU_{suffix}"] = model.TAU_FLOOR
            values[f"{name}_K3_{suffix}"] = 0.0
        for node in model.NODE_KEYS:
            stem = f"{node.upper()}_{suffix}"
            values[f"C_{stem}"] = capacitance
            values[f"G_{stem}"] = 0.0
            values[f"C_LOSS_{stem}"] = model.LOSS_BRANCH_FLOOR
            values[f"R_LOSS_{stem}"] = 1e-9 / model.LOSS_BRANCH_FLOOR
            values[f"GAMMA_{stem}"] = 0.0
            values[f"PHF_{stem}"] = 1e12
            values[f"GC_MAIN_{stem}"] = 5 * unit
            values[f"GC_CANCEL_{stem}"] = unit
    return values


@pytest.mark.parametrize("key, centre", [("a", 2e6), ("b", 4e6)])
def test_twin_of_the_ideal_filter(key, centre):
    wanted, image = model.twin(ideal_values(key), key, SWEEP)
    axis, values = model.response.signed(SWEEP, wanted, image, SWEEP)
    band = model.response.passband(axis, values)
    assert band["fc"] == pytest.approx(centre, rel=2e-3)
    assert band["bw"] == pytest.approx(centre / 2, rel=5e-3)
    assert band["gain_db"] == pytest.approx(0.0, abs=0.1)


def test_twin_follows_gc():
    values = ideal_values()
    for name in list(values):
        if name.startswith(("GC_MAIN_N", "GC_CANCEL_N")) and name.endswith("_A"):
            values[name] *= 1.1
    wanted, image = model.twin(values, "a", SWEEP)
    assert model.centre(SWEEP, wanted, image) == pytest.approx(2.2e6, rel=5e-3)


# ------------------------------------------------------------------ transconductor tables

def write_transconductors(folder, lag=1e-9, lead=False):
    drive = np.linspace(-0.2, 0.2, 81)
    for key in model.RANGE_KEYS:
        scale = 2 if key == "b" else 1
        gm, out, dc = {}, {}, {}
        for index, name in enumerate(model.OTA_KEYS):
            g0 = (10 + index) * 1e-6 * scale
            tau = (-lag if lead else lag) * (10 if name == "gc_cancel" else 1)
            gm[f"gm_{name}"] = g0 / (1 + 2j * math.pi * FREQ * tau)
            out[f"yo_{name}"] = (1 + index) * 1e-7 + 2j * math.pi * FREQ * 30e-15
            v = 2 * drive
            dc[f"io_{name}"] = g0 * (v - (index + 1) * 0.5 * v ** 3)
        write_table(folder / f"ota_{key}_gm.txt", "frequency", FREQ, gm, complex_data=True)
        write_table(folder / f"ota_{key}_out.txt", "frequency", FREQ, out, complex_data=True)
        write_table(folder / f"ota_{key}_dc.txt", "v-sweep", drive, dc)


def test_transconductor_parameters(tmp_path):
    write_transconductors(tmp_path, lag=1.5e-9)
    found = model.transconductors(tmp_path)
    values = found[("gq_1", "b")]
    index = model.OTA_KEYS.index("gq_1")
    assert values["g"] == pytest.approx(2 * (10 + index) * 1e-6, rel=1e-3)
    assert values["tau"] == pytest.approx(1.5e-9, rel=1e-2)
    assert values["k3"] == pytest.approx(-(index + 1) * 0.5, rel=1e-3)
    assert values["gout"] == pytest.approx((1 + index) * 1e-7, rel=1e-3)


def test_transconductor_that_leads_fails(tmp_path):
    write_transconductors(tmp_path, lead=True)
    with pytest.raises(MeasurementError):
        model.transconductors(tmp_path)


def test_transconductor_table_missing_fails(tmp_path):
    write_transconductors(tmp_path)
    (tmp_path / "ota_b_dc.txt").unlink()
    with pytest.raises(MeasurementError):
        model.transconductors(tmp_path)


# ------------------------------------------------------------------ node tables

NODE_TRUTH = {"c": 5.5e-12, "g0": 4e-7, "g1": 7e-14, "gamma": 0.035, "phf": 110e6, "gc": 66e-6, "lead": 0.005}


def write_nodes(folder, truth=NODE_TRUTH, garble=None):
    """What nodes.sp writes for a symmetric pair of known admittances.

    The I node takes J_i = Y v_i + Yc v_q and the Q node J_q = Y v_q - Yc v_i,
    with a loss that rises linearly with frequency and Yc = Gc T.
    """
    for key in model.RANGE_KEYS:
        s = 2j * math.pi * FREQ
        transfer = 1 / ((1 + truth["gamma"]) * (1 + s / (2 * math.pi * truth["phf"])))
        own = truth["g0"] + truth["g1"] * FREQ + s * truth["c"]
        cross = truth["gc"] * np.exp(1j * truth["lead"]) * transfer
        matrix = np.stack([np.stack([own, cross], -1), np.stack([-cross, own], -1)], -2)
        for rotation, phase in model.ROTATIONS.items():
            current = model.INJECTED * np.array([1, np.exp(1j * math.radians(phase))])
            node = np.linalg.solve(matrix, np.broadcast_to(current, (len(FREQ), 2))[..., None])[..., 0]
            summing = np.linalg.solve(matrix, (transfer[:, None] * current)[..., None])[..., 0]
            if garble == "sum":
                summing = summing * 0.1
            for where, values in (("node", node), ("sum", summing)):
                columns = {}
                for name in model.NODE_KEYS:
                    columns[f"vi_{name}"] = values[:, 0]
                    columns[f"vq_{name}"] = values[:, 1]
                write_table(folder / f"nodes_{key}_{where}_{rotation}.txt", "frequency", FREQ, columns,
                            complex_data=True)


def test_node_parameters(tmp_path):
    write_nodes(tmp_path)
    found = model.nodes(tmp_path)
    for key in model.RANGE_KEYS:
        f_if = model.F_IF[key]
        values = found[("n2_2", key)]
        assert values["c_t"] == pytest.approx(NODE_TRUTH["c"], rel=2e-3)
        assert values["loss"] == pytest.approx(NODE_TRUTH["g0"] + NODE_TRUTH["g1"] * f_if, rel=1e-2)
        omega = 2 * math.pi * f_if
        branch = omega ** 2 * values["c_loss"] ** 2 * values["r_loss"] / (1 + (omega * values["c_loss"] * values["r_loss"]) ** 2)
        assert values["g"] + branch == pytest.approx(values["loss"], rel=1e-6)
        assert values["gamma"] == pytest.approx(NODE_TRUTH["gamma"], rel=1e-2)
        assert values["phf"] == pytest.approx(NODE_TRUTH["phf"], rel=1e-2)
        assert abs(values["gc"]) == pytest.approx(NODE_TRUTH["gc"], rel=2e-3)
        assert np.angle(values["gc"]) == pytest.approx(NODE_TRUTH["lead"], abs=2e-4)


def test_node_with_a_weak_cascode_transfer_fails(tmp_path):
    write_nodes(tmp_path, garble="sum")
    with pytest.raises(MeasurementError):
        model.nodes(tmp_path)


def test_node_table_missing_fails(tmp_path):
    write_nodes(tmp_path)
    (tmp_path / "nodes_a_node_neg.txt").unlink()
    with pytest.raises(MeasurementError):
        model.nodes(tmp_path)


@pytest.mark.parametrize("key", model.RANGE_KEYS)
def test_gc_split_into_its_parts(key):
    omega = 2 * math.pi * model.F_IF[key]
    main, cancel = {"tau": 2.6e-10}, {"tau": 3.4e-9}
    net = 82e-6 / (1 + 1j * omega * main["tau"]) - 15e-6 / (1 + 1j * omega * cancel["tau"])
    assert model.gc_parts(net, main, cancel, model.F_IF[key]) == pytest.approx((82e-6, 15e-6), rel=1e-6)


def test_gc_split_with_more_cancelling_than_main_fails():
    omega = 2 * math.pi * 2e6
    main, cancel = {"tau": 2.6e-10}, {"tau": 3.4e-9}
    net = 15e-6 / (1 + 1j * omega * main["tau"]) - 82e-6 / (1 + 1j * omega * cancel["tau"])
    with pytest.raises(MeasurementError):
        model.gc_parts(net, main, cancel, 2e6)


# ------------------------------------------------------------------ impulse responses

def write_impulse(path, pole_hz, step=1 / 256e6, steps=8192, decay=2e5, sign=1):
    """A complex one-pole resonator, y(n+1) = p y(n) + x(n) with x = in_i + j in_q, one sample late."""
    amplitude = 1e-3
    index = np.arange(steps)
    columns = {"dt_s": np.full(steps, step), "impulse_v": np.full(steps, amplitude)}
    for key, scale in (("a", 1), ("b", 2)):
        response = amplitude * np.exp((-decay + 1j * sign * scale * pole_hz) * 2 * math.pi * step * index)
        response = np.concatenate(([0], response[:-1]))
        columns[f"{key}_i_i"] = response.real
        columns[f"{key}_i_q"] = response.imag
        columns[f"{key}_q_i"] = -response.imag
        columns[f"{key}_q_q"] = response.real
    write_table(path, "step", index, columns)


def write_leaky_impulse(path, pole_hz, leak, step=1 / 256e6, steps=8192, decay=2e5):
    """Three complex resonators at +pole_hz in cascade, fed with I and Q gains of 1 +- leak.

    The cascade alone rejects its image by about 78 dB, so the input's gain
    imbalance sets the rejection at 1 / leak on either output.
    """
    amplitude = 1e-3
    index = np.arange(steps)
    columns = {"dt_s": np.full(steps, step), "impulse_v": np.full(steps, amplitude)}
    for key, scale in (("a", 1), ("b", 2)):
        pole = np.exp((-decay + 1j * scale * pole_hz) * 2 * math.pi * step)
        shape = (index + 1) * (index + 2) / 2 * pole ** index
        shape = np.concatenate(([0], shape[:-1]))
        from_i = amplitude * (1 + leak) * shape
        from_q = 1j * amplitude * (1 - leak) * shape
        columns[f"{key}_i_i"], columns[f"{key}_i_q"] = from_i.real, from_i.imag
        columns[f"{key}_q_i"], columns[f"{key}_q_q"] = from_q.real, from_q.imag
    write_table(path, "step", index, columns)


@pytest.mark.parametrize("leak, expected", [(0.01, 40.0), (0.03, 30.46)])
def test_image_rejection_of_a_known_leak(tmp_path, leak, expected):
    write_leaky_impulse(tmp_path / "impulse.txt", 2e6, leak)
    irr_i, irr_q = model.image_rejection(tmp_path / "impulse.txt", "a")
    assert irr_i == pytest.approx(expected, abs=0.3)
    assert irr_q == pytest.approx(expected, abs=0.3)


def test_image_rejection_of_a_filter_on_the_image_side(tmp_path):
    write_impulse(tmp_path / "impulse.txt", 2e6, sign=-1)
    assert max(model.image_rejection(tmp_path / "impulse.txt", "a")) < -20


def test_impulse_response_centre(tmp_path):
    write_impulse(tmp_path / "impulse.txt", 1.9e6)
    found = model.impulse_responses(tmp_path / "impulse.txt", SWEEP)
    assert model.centre(SWEEP, *found["a"]) == pytest.approx(1.9e6, rel=2e-3)
    assert model.centre(SWEEP, *found["b"]) == pytest.approx(3.8e6, rel=2e-3)


def test_impulse_response_of_the_image_side(tmp_path):
    write_impulse(tmp_path / "impulse.txt", 1.9e6, sign=-1)
    found = model.impulse_responses(tmp_path / "impulse.txt", SWEEP)
    assert model.centre(SWEEP, *found["a"]) == pytest.approx(-1.9e6, rel=2e-3)


def test_impulse_response_cut_short_fails(tmp_path):
    write_impulse(tmp_path / "impulse.txt", 1.9e6, steps=512)
    with pytest.raises(MeasurementError):
        model.impulse_responses(tmp_path / "impulse.txt", SWEEP)


def test_impulse_file_garbled_fails(tmp_path):
    write_impulse(tmp_path / "impulse.txt", 1.9e6)
    text = (tmp_path / "impulse.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "impulse.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        model.impulse_responses(tmp_path / "impulse.txt", SWEEP)


# ------------------------------------------------------------------ netlist and decks

def test_sizes_read_from_the_netlist():
    levels = netlist.read(ROOT / "spice")
    sizes = {item.key: item.size for item in model_decks.transconductors(levels)}
    assert set(sizes) == set(model.OTA_KEYS)
    assert float(sizes["gq_1"]["units"]) == pytest.approx(2.07)
    assert float(sizes["gq_2"]["units"]) == pytest.approx(1.065)
    assert float(sizes["gc_main"]["units"]) > float(sizes["gc_cancel"]["units"])


def test_node_deck_keeps_the_padding(tmp_path):
    levels = netlist.read(ROOT / "spice")
    text = model_decks.node_deck(ROOT, "header.spice", "cells.spice", levels)
    top = (ROOT / "spice" / "glemira.spice").read_text()
    for pad in re.findall(r"pad\d=([\d.]+)", top):
        assert f"pad" in text and pad in text
    assert "w={pad1}" in text and "xgq_i_feed vcm vcm" in text and "xgq_i_read" in text


def test_unresolved_parameter_fails():
    with pytest.raises(MeasurementError):
        netlist.resolve("{gq}", {"pad1": "7"})


def test_subckt_without_ends_fails():
    with pytest.raises(MeasurementError):
        netlist.subckts(".subckt a x y\nr1 x y 1k\n")


# ------------------------------------------------------------------ the SystemVerilog model

def test_parameter_file_names_match_the_model(tmp_path):
    """Every localparam of the committed parameter file is one that parameters() writes."""
    write_transconductors(tmp_path)
    write_nodes(tmp_path)
    rows = model.parameters(model.transconductors(tmp_path), model.nodes(tmp_path))
    names = [name for name, *_ in rows]
    committed = re.findall(r"localparam real (\w+)", (ROOT / "model" / "glemira_params.svh").read_text())
    assert committed == names


def test_model_matches_its_twin(tmp_path):
    """The Verilator model's fc against the frequency-domain form of the same equations."""
    text = (ROOT / "model" / "glemira_params.svh").read_text()
    values = {name: float(value) for name, value in re.findall(r"localparam real (\w+)\s*=\s*([-+.\deE]+);", text)}
    (tmp_path / "glemira_params.svh").write_text(text)
    command = ["verilator", "--binary", "--timing", "-Wall", "--unroll-count", "1", f"-I{tmp_path}",
               "-Mdir", str(tmp_path / "obj"), "--top-module", "glemira_model_tb",
               str(ROOT / "model" / "glemira_model_tb.sv"), str(ROOT / "model" / "glemira_model.sv")]
    subprocess.run(command, check=True, capture_output=True)
    subprocess.run([str(tmp_path / "obj" / "Vglemira_model_tb")], cwd=tmp_path, check=True, capture_output=True)
    found = model.impulse_responses(tmp_path / "impulse.txt", SWEEP)
    for key in model.RANGE_KEYS:
        expected = model.centre(SWEEP, *model.twin(values, key, SWEEP))
        # the trapezoidal step warps f by (2/(w DT)) tan(w DT/2), 0.08% at 4 MHz
        assert model.centre(SWEEP, *found[key]) == pytest.approx(expected, rel=2e-3)
