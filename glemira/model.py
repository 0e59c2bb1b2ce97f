# =============================================================================
# model.py: parameters, parameter file and fc of the real-number model
# =============================================================================
"""Parameters of model/glemira_model.sv from the model bench's block runs.

Each transconductor is a Gm with a first-order lag (its excess phase at
f_IF) and a cubic term. Each node is C_T with a loss conductance and a
series R-C loss branch, fed through the cascode's current transfer
1 / ((1 + gamma)(1 + s / w_phf)). The cross-coupling at each node is the
drawn pair's own, split into its main and cancelling transconductors.
"""

import math

import numpy as np

from . import response
from .benches import cubic_fit
from .data import MeasurementError, column, read_table
from .model_decks import INJECTED, RANGE_KEYS, ROTATIONS

F_IF = {"a": 2e6, "b": 4e6}
CUBIC_SPAN = 0.4                # differential volts of the cubic fit
TAU_FLOOR = 1e-12               # a lag the step cannot resolve, and no division by zero
SLOPE_SPAN = 0.1                # loss slope taken over f_IF (1 +- this)
LOSS_BRANCH_POLE = 10           # loss branch corner, in f_IF
LOSS_BRANCH_FLOOR = 1e-18       # farads; a loss that falls with frequency gets no branch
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


def pair_matrices(tables, node):
    """Per frequency, the pair's admittance matrix Y and the summing-node transfer T.

    With both rotations of the test currents J (columns) and the I and Q node
    voltages V they give, J = Y V at the nodes, and Y V = T J at the summing
    nodes. Both are 2 x 2 per frequency, I first.
    """
    currents = np.array([[1, 1], [np.exp(1j * math.radians(ROTATIONS["pos"])),
                                  np.exp(1j * math.radians(ROTATIONS["neg"]))]]) * INJECTED
    voltages = {}
    for where in ("node", "sum"):
        columns = []
        for rotation in ROTATIONS:
            path, table = tables[(where, rotation)]
            columns.append(np.stack([column(table, f"vi_{node}", path), column(table, f"vq_{node}", path)], axis=-1))
        voltages[where] = np.stack(columns, axis=-1)
    try:
        admittance = currents @ np.linalg.inv(voltages["node"])
        transfer = admittance @ voltages["sum"] @ np.linalg.inv(currents)
    except np.linalg.LinAlgError:
        raise MeasurementError(f"{node}: the two rotations give no admittance matrix") from None
    return admittance, transfer


def loss_branch(conductance, slope, f_if):
    """Shunt conductance and a series R-C branch with the node's loss and its slope at f_IF.

    The loss rises with frequency. A branch of C_s in series with R_s, whose
    corner sits at LOSS_BRANCH_POLE f_IF, adds w^2 C_s tau / (1 + (w tau)^2);
    C_s is chosen for the measured slope, and the shunt part makes up the rest.
    """
    tau = 1 / (2 * math.pi * LOSS_BRANCH_POLE * f_if)
    omega = 2 * math.pi * f_if
    spread = 1 + (omega * tau) ** 2
    series_c = max(slope * spread ** 2 / (tau * (2 * math.pi) ** 2 * 2 * f_if), LOSS_BRANCH_FLOOR)
    shunt = conductance - omega ** 2 * series_c * tau / spread
    return shunt, series_c, tau / series_c, series_c / spread


def nodes(folder):
    """{(node, range): {...}} of each node position from nodes.sp.

    The I node's own admittance gives C_T, the loss at f_IF and its slope;
    the I node's current for each volt on the Q node, over the cascode
    transfer, is the drawn pair's net Gc there (gc, gc_phase).
    """
    found = {}
    for key in RANGE_KEYS:
        f_if = F_IF[key]
        tables = {(where, rotation): _node_table(folder, key, where, rotation)
                  for where in ("node", "sum") for rotation in ROTATIONS}
        freq = tables[("node", "pos")][1]["frequency"]
        for (path, table) in tables.values():
            if not np.array_equal(table["frequency"], freq):
                raise MeasurementError(f"{path}: swept over other frequencies than the rest")
        for node in NODE_KEYS:
            name = f"{node}, range {key.upper()}"
            admittance, transfer = pair_matrices(tables, node)
            own = admittance[:, 0, 0]
            at_if = response.at(freq, own, f_if)
            capacitance = float(np.imag(at_if)) / (2 * math.pi * f_if)
            loss = float(np.real(at_if))
            if capacitance <= 0 or loss <= 0:
                raise MeasurementError(f"{name}: C_T {capacitance:g} F or loss {loss:g} S is not positive")
            edges = [float(np.real(response.at(freq, own, f_if * (1 + side * SLOPE_SPAN)))) for side in (-1, 1)]
            slope = (edges[1] - edges[0]) / (2 * SLOPE_SPAN * f_if)
            shunt, series_c, series_r, branch_c = loss_branch(loss, slope, f_if)
            if shunt <= 0:
                raise MeasurementError(f"{name}: the loss slope leaves no shunt conductance")

            through = transfer[:, 0, 0]
            if not 0.5 < abs(through[0]) <= 1 + 1e-6:
                raise MeasurementError(f"{name}: the cascode passes {abs(through[0]):.3g} "
                                       "of the summing-node current at low frequency")
            gamma = max(1 / abs(through[0]) - 1, 0.0)
            cascode = response.at(freq, through, f_if)
            lag = -float(np.angle(cascode))
            if lag <= 0:
                raise MeasurementError(f"{name}: the cascode transfer leads at f_IF")
            cross = response.at(freq, admittance[:, 0, 1], f_if) / cascode
            found[(node, key)] = {"c": capacitance - branch_c, "c_t": capacitance, "g": shunt, "loss": loss,
                                  "c_loss": series_c, "r_loss": series_r, "gamma": gamma,
                                  "phf": f_if / math.tan(lag), "gc": cross}
    return found


def gc_parts(cross, main, cancel, f_if):
    """Main and cancelling Gc of the drawn pair that give its net cross admittance at f_IF.

    Each part keeps the lag of its own size from the transconductor run, so
    the net Gc of the pair has both the magnitude and the phase it shows in
    place.
    """
    omega = 2 * math.pi * f_if
    main_shape = 1 / (1 + 1j * omega * main["tau"])
    cancel_shape = 1 / (1 + 1j * omega * cancel["tau"])
    system = np.array([[main_shape.real, -cancel_shape.real], [main_shape.imag, -cancel_shape.imag]])
    if abs(np.linalg.det(system)) < 1e-6:
        raise MeasurementError("the main and cancelling Gc lag alike, so the pair's Gc cannot be split")
    main_part, cancel_part = np.linalg.solve(system, [cross.real, cross.imag])
    if not 0 < cancel_part < main_part:
        raise MeasurementError(f"the pair's Gc splits into {main_part:g} S less {cancel_part:g} S")
    return float(main_part), float(cancel_part)


# ------------------------------------------------------------------ parameter file

def parameters(otas, node_values):
    """The model's parameters in order, as (NAME, value, unit, description)."""
    rows = []
    for key in RANGE_KEYS:
        suffix = key.upper()
        for name in OTA_KEYS:
            values = otas[(name, key)]
            stem = name.upper()
            if name not in ("gc_main", "gc_cancel"):
                rows.append((f"{stem}_{suffix}", values["g"], "S", f"{name} transconductance, range {suffix}"))
            rows += [(f"{stem}_TAU_{suffix}", values["tau"], "s", f"{name} excess phase as a lag"),
                     (f"{stem}_K3_{suffix}", values["k3"], "1/V2", f"{name} cubic term over the linear one")]
        for node in NODE_KEYS:
            values = node_values[(node, key)]
            main, cancel = gc_parts(values["gc"], otas[("gc_main", key)], otas[("gc_cancel", key)], F_IF[key])
            stem = node.upper()
            rows += [(f"C_{stem}_{suffix}", values["c"], "F", f"node {node} capacitance less the loss branch"),
                     (f"G_{stem}_{suffix}", values["g"], "S", f"node {node} shunt loss"),
                     (f"C_LOSS_{stem}_{suffix}", values["c_loss"], "F", f"node {node} loss branch capacitance"),
                     (f"R_LOSS_{stem}_{suffix}", values["r_loss"], "Ohm", f"node {node} loss branch resistance"),
                     (f"GAMMA_{stem}_{suffix}", values["gamma"], "", f"node {node} summing-node loss over gm5"),
                     (f"PHF_{stem}_{suffix}", values["phf"], "Hz", f"node {node} cascode input pole"),
                     (f"GC_MAIN_{stem}_{suffix}", main, "S", f"node {node} main Gc of the drawn pair"),
                     (f"GC_CANCEL_{stem}_{suffix}", cancel, "S", f"node {node} cancelling Gc of the drawn pair")]
    return rows


def parameter_file(rows, corner, command):
    lines = ["// " + "=" * 77,
             f"// glemira_params.svh: model parameters at corner {corner}",
             "// " + "=" * 77,
             f"// Generated by {command}; do not edit.",
             ""]
    width = max(len(name) for name, *_ in rows)
    for name, value, unit, description in rows:
        unit_text = f" ({unit})" if unit else ""
        lines.append(f"localparam real {name:<{width}} = {value: .9e};  // {description}{unit_text}")
    return "\n".join(lines) + "\n"


def table(rows):
    """The parameter table as the bench prints it."""
    width = max(len(name) for name, *_ in rows)
    return [f"{name:<{width}}  {value: .5e}  {unit}" for name, value, unit, _ in rows]


# ------------------------------------------------------------------ frequency-domain twin

def twin(values, key, freq):
    """I-output response of the model's equations to a positive- and a negative-frequency input.

    values maps each parameter name of parameters() to its value. This is the
    small-signal form of the state equations in glemira_model.sv, used to
    check the time-domain model against the parameter file.
    """
    suffix = key.upper()
    s = 2j * math.pi * np.asarray(freq, dtype=float)

    def lagged(stem):
        return 1 / (1 + s * values[f"{stem}_TAU_{suffix}"])

    def gm(name, section):
        stem = f"{name.upper()}_{section}"
        return values[f"{stem}_{suffix}"] * lagged(stem)

    def node(name):
        stem = f"{name.upper()}_{suffix}"
        branch = s * values[f"C_LOSS_{stem}"] / (1 + s * values[f"R_LOSS_{stem}"] * values[f"C_LOSS_{stem}"])
        own = s * values[f"C_{stem}"] + values[f"G_{stem}"] + branch
        cascode = 1 / ((1 + values[f"GAMMA_{stem}"]) * (1 + s / (2 * math.pi * values[f"PHF_{stem}"])))
        gc = values[f"GC_MAIN_{stem}"] * lagged("GC_MAIN") - values[f"GC_CANCEL_{stem}"] * lagged("GC_CANCEL")
        return own, cascode, gc

    found = {}
    for sign in (1, -1):
        # A positive-frequency input gives v_q = -j v_i, so -Gc v_q into the I
        # node is +j Gc v_i; a negative-frequency one turns the sign.
        rotation = 1j * sign
        vin = np.ones_like(s)
        for section in (1, 2):
            y1, t1, gc1 = node(f"n1_{section}")
            y2, t2, gc2 = node(f"n2_{section}")
            # node 1: y1 v1 = t1 (Gm1 vin - Gm2 v2 - Gq v1 + rot Gc v1)
            # node 2: y2 v2 = t2 (Gm4 v1 + rot Gc v2)
            a1 = y1 + t1 * (gm("gq", section) - rotation * gc1)
            a2 = y2 - t2 * rotation * gc2
            m4 = t2 * gm("gm4", section)
            vin = t1 * gm("gm1", section) * vin * m4 / (a1 * a2 + t1 * gm("gm2", section) * m4)
        found[sign] = vin
    return found[1], found[-1]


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


def image_rejection(path, key):
    """|H(+f_IF)| over |H(-f_IF)| of the I and of the Q output, in dB, from impulse.txt."""
    table = read_table(path)
    step = float(column(table, "dt_s", path)[0])
    at_if = np.array([F_IF[key]])
    spectra = {name: spectrum(column(table, f"{key}_{name}", path), step, at_if)[0]
               for name in ("i_i", "i_q", "q_i", "q_q")}
    # out = H_i u_i + H_q u_q, with u_q = -j u_i for a positive-frequency input
    found = []
    for output in ("i", "q"):
        direct, cross = spectra[f"i_{output}"], spectra[f"q_{output}"]
        wanted, image = abs(direct - 1j * cross), abs(direct + 1j * cross)
        if image == 0:
            raise MeasurementError(f"{path}: no image response at all, so no rejection can be read")
        found.append(float(20 * np.log10(wanted / image)))
    return tuple(found)
