# =============================================================================
# model.py: parameters, parameter file and fc of the real-number model
# =============================================================================
"""Parameters of model/glemira_model.sv from the model bench's block runs.

Each transconductor is a Gm with a first-order lag (its excess phase at f_IF)
and a cubic term. Each node is C_T with a loss conductance, fed through the
cascode's current transfer 1 / ((1 + gamma)(1 + s / w_phf)).
"""

import math

import numpy as np

from . import response
from .benches import cubic_fit
from .data import MeasurementError, column, read_table

RANGE_KEYS = ("a", "b")
F_IF = {"a": 2e6, "b": 4e6}
INJECTED = 1e-6                 # node test current of nodes.sp, per side
CUBIC_SPAN = 0.4                # differential volts of the cubic fit
TAU_FLOOR = 1e-12               # a lag the step cannot resolve, and no division by zero
NODE_KEYS = ("n1_1", "n2_1", "n1_2", "n2_2")
OTA_KEYS = ("gm1_1", "gm2_1", "gq_1", "gm4_1", "gm1_2", "gm2_2", "gq_2", "gm4_2", "gc_main", "gc_cancel")


# ------------------------------------------------------------------ block runs

def transconductors(folder):
    """{(key, range): {g, tau, k3, gout}} from transconductors.sp."""
    found = {}
    for key in RANGE_KEYS:
        drive = read_table(folder / f"ota_{key}_gm.txt", complex_data=True)
        load = read_table(folder / f"ota_{key}_out.txt", complex_data=True)
        sweep_path = folder / f"ota_{key}_dc.txt"
        sweep = read_table(sweep_path)
        differential = 2 * next(iter(sweep.values()))
        omega = 2 * math.pi * F_IF[key]
        for name in OTA_KEYS:
            gm = column(drive, f"gm_{name}", folder / f"ota_{key}_gm.txt")
            low = float(np.real(gm[0]))
            if low <= 0:
                raise MeasurementError(f"{name}, range {key.upper()}: Gm {low:g} S is not positive")
            phase = float(np.angle(response.at(drive["frequency"], gm, F_IF[key])))
            if phase > 0:
                raise MeasurementError(f"{name}, range {key.upper()}: Gm leads by {math.degrees(phase):.3f} deg")
            g1, g3 = cubic_fit(differential, column(sweep, f"io_{name}", sweep_path), CUBIC_SPAN)
            found[(name, key)] = {"g": low, "tau": max(math.tan(-phase) / omega, TAU_FLOOR), "k3": g3 / g1,
                                  "gout": float(np.real(column(load, f"yo_{name}")[0]))}
    return found


def _node_table(folder, key, where, rotation):
    path = folder / f"nodes_{key}_{where}_{rotation}.txt"
    return path, read_table(path, complex_data=True)


def nodes(folder):
    """{(node, range): {c, g, gamma, phf, gc}} from nodes.sp.

    The two rotations of the quadrature test current give the node's own
    admittance as their mean and the pair's cross admittance (Gc through the
    cascode) as half their difference.
    """
    found = {}
    for key in RANGE_KEYS:
        tables = {(where, rotation): _node_table(folder, key, where, rotation)
                  for where in ("node", "sum") for rotation in ("pos", "neg")}
        freq = tables[("node", "pos")][1]["frequency"]
        for (path, table) in tables.values():
            if not np.array_equal(table["frequency"], freq):
                raise MeasurementError(f"{path}: swept over other frequencies than the rest")
        for node in NODE_KEYS:
            wanted, image, through = (column(tables[part][1], f"vd_{node}", tables[part][0])
                                      for part in (("node", "pos"), ("node", "neg"), ("sum", "pos")))
            own = (INJECTED / wanted + INJECTED / image) / 2
            cross = (INJECTED / wanted - INJECTED / image) / 2
            at_if = response.at(freq, own, F_IF[key])
            capacitance = float(np.imag(at_if)) / (2 * math.pi * F_IF[key])
            loss = float(np.real(at_if))
            if capacitance <= 0 or loss <= 0:
                raise MeasurementError(f"{node}, range {key.upper()}: C_T {capacitance:g} F or loss {loss:g} S "
                                       "is not positive")
            transfer = through / wanted
            gamma = 1 / abs(transfer[0]) - 1
            lag = -float(np.angle(response.at(freq, transfer, F_IF[key])))
            if lag <= 0:
                raise MeasurementError(f"{node}, range {key.upper()}: the cascode transfer leads at f_IF")
            found[(node, key)] = {"c": capacitance, "g": loss, "gamma": gamma,
                                  "phf": F_IF[key] / math.tan(lag),
                                  "gc": abs(response.at(freq, cross, F_IF[key])) * (1 + gamma)}
    return found


# ------------------------------------------------------------------ parameter file

def parameters(otas, node_values):
    """The model's parameters in order, as (NAME, value, unit, description)."""
    rows = []
    for key in RANGE_KEYS:
        suffix = key.upper()
        for name in OTA_KEYS:
            values = otas[(name, key)]
            stem = name.upper()
            rows += [(f"{stem}_{suffix}", values["g"], "S", f"{name} transconductance, range {suffix}"),
                     (f"{stem}_TAU_{suffix}", values["tau"], "s", f"{name} excess phase as a lag"),
                     (f"{stem}_K3_{suffix}", values["k3"], "1/V2", f"{name} cubic term over the linear one")]
        for node in NODE_KEYS:
            values = node_values[(node, key)]
            stem = node.upper()
            rows += [(f"C_{stem}_{suffix}", values["c"], "F", f"node {node} capacitance, range {suffix}"),
                     (f"G_{stem}_{suffix}", values["g"], "S", f"node {node} loss conductance"),
                     (f"GAMMA_{stem}_{suffix}", values["gamma"], "", f"node {node} summing-node loss over gm5"),
                     (f"PHF_{stem}_{suffix}", values["phf"], "Hz", f"node {node} cascode input pole"),
                     (f"GC_{stem}_{suffix}", values["gc"], "S", f"node {node} net Gc of the drawn pair")]
    return rows


def parameter_file(rows, corner, command):
    lines = [f"// glemira_params.svh: model parameters at corner {corner}",
             f"// Generated by {command}; do not edit.",
             ""]
    width = max(len(name) for name, *_ in rows)
    for name, value, unit, description in rows:
        unit_text = f" {unit}" if unit else ""
        lines.append(f"localparam real {name:<{width}} = {value: .9e};  // {description}{unit_text}")
    return "\n".join(lines) + "\n"


def table(rows):
    """The parameter table as the bench prints it."""
    width = max(len(name) for name, *_ in rows)
    return [f"{name:<{width}}  {value: .5e}  {unit}" for name, value, unit, _ in rows]


# ------------------------------------------------------------------ frequency-domain twin

def twin(values, key, freq):
    """I-output response of the model's equations to a positive- and a negative-frequency input.

    values maps each parameter name of parameters() to its value. This is
    the small-signal form of the state equations in glemira_model.sv, used to
    check the time-domain model and the parameter file against each other.
    """
    suffix = key.upper()
    s_all = {}
    for sign in (1, -1):
        omega = 2 * math.pi * np.asarray(freq, dtype=float)
        s = 1j * omega

        def gm(name, section=None):
            stem = name.upper() if section is None else f"{name.upper()}_{section}"
            return values[f"{stem}_{suffix}"] / (1 + s * values[f"{stem}_TAU_{suffix}"])

        def node(name):
            stem = name.upper()
            cascode = 1 / ((1 + values[f"GAMMA_{stem}_{suffix}"]) * (1 + s / (2 * math.pi * values[f"PHF_{stem}_{suffix}"])))
            return s * values[f"C_{stem}_{suffix}"] + values[f"G_{stem}_{suffix}"], cascode

        def gc(name):
            main, cancel = values[f"GC_MAIN_{suffix}"], values[f"GC_CANCEL_{suffix}"]
            share = values[f"GC_{name.upper()}_{suffix}"] / (main - cancel)
            return share * (gm("gc_main") - gm("gc_cancel"))
        # A positive-frequency input gives v_q = -j v_i, so -Gc v_q into the I
        # node is +j Gc v_i; a negative-frequency one turns the sign.
        rotation = 1j * sign
        vin = np.ones_like(s)
        for section in (1, 2):
            y1, t1 = node(f"n1_{section}")
            y2, t2 = node(f"n2_{section}")
            # node 1: y1 v1 = t1 (Gm1 vin - Gm2 v2 - Gq v1 + rot Gc v1)
            # node 2: y2 v2 = t2 (Gm4 v1 + rot Gc v2)
            a1 = y1 + t1 * (gm("gq", section) - rotation * gc(f"n1_{section}"))
            a2 = y2 - t2 * rotation * gc(f"n2_{section}")
            m4 = t2 * gm("gm4", section)
            v2 = t1 * gm("gm1", section) * vin * m4 / (a1 * a2 + t1 * gm("gm2", section) * m4)
            vin = v2
        s_all[sign] = vin
    return s_all[1], s_all[-1]


def centre(freq, wanted, image):
    """fc by the ac bench's rule, from the I output's two quadrature responses."""
    axis, values = response.signed(freq, wanted, image, freq)
    return response.passband(axis, values)["fc"]


# ------------------------------------------------------------------ time-domain model

IMPULSE_COLUMNS = ("a_i_i", "a_i_q", "a_q_i", "a_q_q", "b_i_i", "b_i_q", "b_q_i", "b_q_q")


def spectrum(samples, step, freq, chunk=100):
    """Sum of samples[n] exp(-j w n step) at each frequency."""
    index = np.arange(len(samples))
    values = np.empty(len(freq), dtype=complex)
    for start in range(0, len(freq), chunk):
        part = np.asarray(freq[start:start + chunk])[:, None]
        values[start:start + chunk] = np.exp(-2j * np.pi * part * step * index) @ samples
    return values


def impulse_responses(path, freq, settle=1e-6):
    """{range: (wanted, image)} of the I output from the testbench's impulse.txt.

    Each copy of the model took one input sample of impulse_v on I or on Q;
    the positive-frequency response is H_ii - j H_iq and the negative one
    H_ii + j H_iq. The record must have died away to settle of its peak, or
    the sum is not the response.
    """
    table = read_table(path)
    step = float(column(table, "dt_s", path)[0])
    impulse = float(column(table, "impulse_v", path)[0])
    if step <= 0 or impulse == 0:
        raise MeasurementError(f"{path}: step {step:g} s or impulse {impulse:g} V is not usable")
    found = {}
    for key in RANGE_KEYS:
        direct = column(table, f"{key}_i_i", path)
        cross = column(table, f"{key}_q_i", path)
        for name, samples in (("I", direct), ("Q", cross)):
            peak = float(np.max(np.abs(samples)))
            tail = float(np.max(np.abs(samples[-len(samples) // 20:])))
            if peak == 0 or tail > settle * peak:
                raise MeasurementError(f"{path}: the range {key.upper()} response to the {name} impulse "
                                       "has not died away")
        h_direct = spectrum(direct, step, freq) / impulse
        h_cross = spectrum(cross, step, freq) / impulse
        found[key] = (h_direct - 1j * h_cross, h_direct + 1j * h_cross)
    return found
