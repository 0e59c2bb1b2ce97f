# =============================================================================
# benches.py: figures of each testbench from its data files
# =============================================================================
"""Called after a testbench deck has run, in the deck's run folder:

    python3 -m glemira.benches BENCH FOLDER

Each function reads the tables that its deck wrote with wrdata and returns
its figures. Timing constants here must equal the .param lines of the deck
(tests/test_decks.py compares them).
"""

import sys
from pathlib import Path

import numpy as np

from . import headroom as saturation
from . import loop, noise, response, spectrum, transient
from .data import MeasurementError, column, figure, read_table

RANGES = {"a": 2e6, "b": 4e6}   # f_IF of range A and range B
PASSBAND = {"a": 1e6, "b": 2e6}
RIPPLE_SHARE = 0.8              # of the passband, centred on the measured centre
NOISE_BAND = (1.5e6, 2.5e6)
IM3_TONES = (1.95e6, 2.05e6)
IM3_WINDOW = (10e-6, 20e-6)     # start, length
OFFSET_WINDOWS = {"a": (11e-6, 14e-6), "b": (26e-6, 29e-6)}
STARTUP_RAMPS = {"fast": 10e-6, "slow": 200e-6}
STARTUP_WINDOWS = {"fast": (30e-6, 40e-6), "slow": (230e-6, 250e-6), "kick": (62e-6, 72e-6)}
STARTUP_KICK = (40e-6, 42e-6)   # start, end
STARTUP_TOLERANCE = 5e-3        # node common mode, volts, for the recovery time
KICKED_Q = 1                    # the Q node of the kicked pair among the deck's cm_ columns
STARTUP_LONG_RAMPS = {"short": 1e-6, "long": 1e-3}
STARTUP_LONG_WINDOWS = {"short": (20e-6, 30e-6), "long": (1030e-6, 1050e-6), "down": (52e-6, 62e-6)}
STARTUP_LONG_KICK = (30e-6, 32e-6)
STEP_END = 144e-6
STEP_LATENCY = 3 * 31.25e-9 + 15e-9   # three clock cycles, a late clock edge and the bridges
STEP_TAIL = 2e-6                # averaged for the final value
STEP_TOLERANCE = 0.01           # of the input tone's amplitude
STEP_AMPLITUDE = 0.05           # input tone, peak differential
STEP_CM_TOLERANCE = 2e-3        # output common mode, volts
STEP_RELATIVE = 0.01            # of the final envelope
NODES = ("n1_1", "n2_1", "n1_2", "n2_2")
PROBE_CURRENT = 1.0            # cmloop: AC current of the shunt injection
FILTER_NODES = 8                # integrator nodes whose common mode an operating point reports
FALLBACK = "Transient op started"


# ------------------------------------------------------------------ operating points
def fallbacks(folder):
    """How many operating points of the run converged only through ngspice's transient fallback."""
    path = folder / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "Doing analysis" not in text:
        raise MeasurementError(f"{path}: ngspice ran no analysis")
    return {"op_fallbacks": float(text.count(FALLBACK))}


def operating_point(folder, keys, nodes=FILTER_NODES):
    """Supply current and largest node common-mode error of each op_KEY.txt, and the fallbacks."""
    figures = {}
    for key in keys:
        path = folder / f"op_{key}.txt"
        table = read_table(path, rows=1)
        reference = float(column(table, "vref", path)[0])
        errors = [abs(float(values[0]) - reference) for name, values in table.items() if name.startswith("cm_")]
        if len(errors) != nodes:
            raise MeasurementError(f"{path}: {len(errors)} node common modes, not {nodes}")
        figures[f"op_idd_{key}_ma"] = float(column(table, "idd", path)[0]) * 1e3
        figures[f"op_cm_err_{key}_mv"] = max(errors) * 1e3
    return figures | fallbacks(folder)


def _ac(folder, name):
    path = folder / name
    table = read_table(path, complex_data=True)
    return table["frequency"], column(table, "hi", path), column(table, "hq", path)


def ac(folder):
    figures, centres = {}, {}
    for key, f_if in RANGES.items():
        freq, wanted_i, wanted_q = _ac(folder, f"ac_{key}_pos.txt")
        freq_image, image_i, image_q = _ac(folder, f"ac_{key}_neg.txt")
        # signed() also holds both sweeps to one frequency axis, which the
        # image rejection below relies on.
        axis, values = response.signed(freq, wanted_i, image_i, freq_image)
        band = response.passband(axis, values)
        irr_i = response.image_rejection(freq, wanted_i, image_i, f_if)
        irr_q = response.image_rejection(freq, wanted_q, image_q, f_if)
        centres[key] = band["fc"]
        figures[f"fc_{key}_mhz"] = band["fc"] / 1e6
        figures[f"bw_{key}_mhz"] = band["bw"] / 1e6
        figures[f"gain_{key}_db"] = band["gain_db"]
        figures[f"peak_{key}_db"] = band["peak_over_centre_db"]
        figures[f"ripple_{key}_db"] = response.ripple(axis, values, band["fc"], RIPPLE_SHARE * PASSBAND[key])
        figures[f"irr_i_{key}_db"] = irr_i
        figures[f"irr_q_{key}_db"] = irr_q
        figures[f"irr_{key}_db"] = min(irr_i, irr_q)
    figures["fc_ratio"] = centres["b"] / centres["a"]
    return figures


def ac_bench(folder):
    return ac(folder) | operating_point(folder, RANGES)


def noise_bench(folder):
    freq, wanted_i, _ = _ac(folder, "noise_gain.txt")
    band = response.passband(freq, wanted_i)
    gain = 10 ** (band["gain_db"] / 20)
    path = folder / "noise_a.txt"
    table = read_table(path)
    density = column(table, "onoise_spectrum", path)
    total = noise.input_referred(table["frequency"], density, *NOISE_BAND, gain)
    return {"vn_a_uvrms": total * 1e6, "gain_q_db": band["gain_db"],
            "vout_a_uvrms": noise.band_rms(table["frequency"], density, *NOISE_BAND) * 1e6} | operating_point(folder, ("a",))


def im3(folder):
    path = folder / "im3.txt"
    table = read_table(path)
    time = table["time"]
    level, carriers, _ = spectrum.im3(time, column(table, "vi", path), column(table, "vq", path),
                                      *IM3_TONES, *IM3_WINDOW)
    figures = {"im3_a_dbc": level, "tone_a_mv": min(carriers) * 1e3}
    drops = [values for name, values in table.items() if name.startswith("vds5_")]
    if len(drops) != 2 * FILTER_NODES:
        raise MeasurementError(f"{path}: {len(drops)} M5 drain-source voltages, not {2 * FILTER_NODES}")
    figures["m5_vds_min_mv"] = min(float(np.min(values[time >= IM3_WINDOW[0]])) for values in drops) * 1e3
    return figures | operating_point(folder, ("a",))


def offset(folder):
    path = folder / "offset.txt"
    table = read_table(path)
    figures = {}
    for key, window in OFFSET_WINDOWS.items():
        for side in ("i", "q"):
            value = transient.average(table["time"], column(table, f"v{side}", path), *window)
            figures[f"vos_{side}_{key}_mv"] = value * 1e3
    return figures | operating_point(folder, ("a",))


def _common_modes(path):
    """The table and each node's common mode less vcm, in the order the deck wrote them."""
    table = read_table(path)
    modes = [column(table, name, path) - column(table, "vref", path) for name in sorted(table) if name.startswith("cm_")]
    if len(modes) != 8:
        raise MeasurementError(f"{path}: {len(modes)} node common modes, not 8")
    return table, modes


def worst_error(time, modes, window):
    """Largest |common mode - vcm| of any node inside the window.

    The peak rather than the mean is taken, so that an oscillation about vcm
    counts at its full swing.
    """
    inside = (time >= window[0]) & (time <= window[1])
    if not time[0] <= window[0] < window[1] <= time[-1] * (1 + 1e-9) or inside.sum() < 2:
        raise MeasurementError(f"window {window[0]:g} to {window[1]:g} s is not inside the transient")
    return max(float(np.max(np.abs(values[inside]))) for values in modes)


def recovery_time(time, modes, event, window):
    """Time from `event` until every node stays within STARTUP_TOLERANCE of its settled value."""
    settle = 0.0
    for values in modes:
        final = transient.average(time, values, *window)
        settle = max(settle, transient.settle_time(time, values, event, final, STARTUP_TOLERANCE))
    return settle


def _supply(table, path, window):
    return transient.average(table["time"], column(table, "idd", path), *window) * 1e3


def startup(folder):
    figures = {}
    for key in RANGES:
        fast_path = folder / f"startup_{key}_fast.txt"
        fast, fast_modes = _common_modes(fast_path)
        slow, slow_modes = _common_modes(folder / f"startup_{key}_slow.txt")
        errors = {"fast": worst_error(fast["time"], fast_modes, STARTUP_WINDOWS["fast"]),
                  "slow": worst_error(slow["time"], slow_modes, STARTUP_WINDOWS["slow"]),
                  "kick": worst_error(fast["time"], fast_modes, STARTUP_WINDOWS["kick"])}
        figures[f"idd_{key}_ma"] = _supply(fast, fast_path, STARTUP_WINDOWS["fast"])
        for case, error in errors.items():
            figures[f"cm_err_{case}_{key}_mv"] = error * 1e3
        figures[f"cm_err_{key}_mv"] = max(errors.values()) * 1e3
        recovery = recovery_time(fast["time"], fast_modes, STARTUP_KICK[1], STARTUP_WINDOWS["kick"])
        figures[f"recovery_{key}_us"] = recovery * 1e6
        figures[f"vsd_unit_{key}_v"] = transient.average(fast["time"], column(fast, "vsd_unit", fast_path),
                                                         *STARTUP_WINDOWS["fast"])
        figures |= kick_overshoot(fast, fast_path, fast_modes, key)
    return figures


def kick_overshoot(table, path, modes, key):
    """Rise of the kicked pair's Q node over vcm after the kick, and the least V_SD of the Gc tail reading it."""
    time = table["time"]
    after = time >= STARTUP_KICK[1]
    if after.sum() < 2:
        raise MeasurementError(f"{path}: the transient ends before the kick does")
    return {f"kick_overshoot_{key}_mv": float(np.max(modes[KICKED_Q][after])) * 1e3,
            f"vsd_gc_min_{key}_v": float(np.min(column(table, "vsd_gc", path)[after]))}


def startup_long(folder):
    """Record run outside CI: 1 us and 1 ms supply ramps, and a kick to the lower rail."""
    figures = {}
    for key in RANGES:
        short_path = folder / f"startup_{key}_short.txt"
        short, short_modes = _common_modes(short_path)
        long, long_modes = _common_modes(folder / f"startup_{key}_long.txt")
        errors = {"short": worst_error(short["time"], short_modes, STARTUP_LONG_WINDOWS["short"]),
                  "long": worst_error(long["time"], long_modes, STARTUP_LONG_WINDOWS["long"]),
                  "down": worst_error(short["time"], short_modes, STARTUP_LONG_WINDOWS["down"])}
        figures[f"idd_{key}_ma"] = _supply(short, short_path, STARTUP_LONG_WINDOWS["short"])
        for case, error in errors.items():
            figures[f"cm_err_{case}_{key}_mv"] = error * 1e3
        figures[f"cm_err_{key}_mv"] = max(errors.values()) * 1e3
        recovery = recovery_time(short["time"], short_modes, STARTUP_LONG_KICK[1], STARTUP_LONG_WINDOWS["down"])
        figures[f"recovery_down_{key}_us"] = recovery * 1e6
    return figures


def loop_gain(folder, stem):
    """Loop gain of one CMFB loop from the deck's voltage and current injections."""
    path = folder / f"{stem}_v.txt"
    voltage = read_table(path, complex_data=True)
    ratio_v = loop.voltage_ratio(column(voltage, "vfb", path), column(voltage, "vctl", path))
    path = folder / f"{stem}_i.txt"
    current = read_table(path, complex_data=True)
    ratio_i = loop.current_ratio(column(current, "iprobe", path), PROBE_CURRENT)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasurementError(f"{stem}: the two injections were swept over different frequencies")
    return voltage["frequency"], loop.double_injection(ratio_v, ratio_i)


def cmloop(folder):
    figures = {}
    for key in RANGES:
        margins, gains = [], []
        for node in NODES:
            freq, gain = loop_gain(folder, f"cmloop_{key}_{node}")
            margin, crossing = loop.phase_margin(freq, gain)
            figures[f"pm_{key}_{node}_deg"] = margin
            figures[f"ugf_{key}_{node}_mhz"] = crossing / 1e6
            figures[f"dc_gain_{key}_{node}_db"] = 20 * np.log10(loop.dc_gain(gain))
            margins.append(margin)
            gains.append(figures[f"dc_gain_{key}_{node}_db"])
        figures[f"pm_{key}_deg"] = min(margins)
        figures[f"dc_gain_{key}_db"] = min(gains)
        couplings = []
        for node in NODES:
            path = folder / f"cross_{key}_{node}.txt"
            table = read_table(path, complex_data=True)
            ratio = float(np.max(np.abs(column(table, "cm_q", path) / column(table, "cm_i", path))))
            figures[f"cross_{key}_{node}"] = ratio
            couplings.append(ratio)
        figures[f"cm_cross_{key}"] = max(couplings)
    return figures | operating_point(folder, tuple(RANGES))


def pair(folder):
    """CMFB loops of the integrator pair alone, I and Q nodes, both ranges."""
    figures = {}
    for key in RANGES:
        for path_name in ("i", "q"):
            freq, gain = loop_gain(folder, f"pair_{key}_{path_name}")
            margin, crossing = loop.phase_margin(freq, gain)
            figures[f"pm_{key}_{path_name}_deg"] = margin
            figures[f"ugf_{key}_{path_name}_mhz"] = crossing / 1e6
            figures[f"dc_gain_{key}_{path_name}_db"] = 20 * np.log10(loop.dc_gain(gain))
    figures["pm_deg"] = min(value for name, value in figures.items() if name.startswith("pm_"))
    return figures | operating_point(folder, tuple(RANGES), nodes=2)


def _one_edge(times, after, before, what):
    inside = times[(times > after) & (times < before)]
    if len(inside) != 1:
        raise MeasurementError(f"{len(inside)} edges of {what} between {after * 1e6:g} and {before * 1e6:g} us, not one")
    return float(inside[0])


def range_step(folder):
    path = folder / "range_step.txt"
    table = read_table(path)
    time = table["time"]
    envelope = np.hypot(column(table, "vi", path), column(table, "vq", path))
    common = [column(table, name, path) - column(table, "vref", path) for name in ("cmi", "cmq")]
    request_up, request_down = transient.edges(time, column(table, "request", path))
    range_up, range_down = transient.edges(time, column(table, "range", path))
    ready_up, ready_down = transient.edges(time, column(table, "vready", path))

    # events: range_b's own edges, each within the control logic's latency of its request
    requests, events = {}, {}
    for key, (request_edges, range_edges) in {"ab": (request_up, range_up), "ba": (request_down, range_down)}.items():
        requests[key] = _one_edge(request_edges, 0.0, STEP_END, f"range_req ({key})")
        events[key] = _one_edge(range_edges, requests[key], requests[key] + STEP_LATENCY, f"range_b ({key})")
    ends = {"ab": requests["ba"], "ba": time[-1]}

    figures, falls = {}, []
    for key, event in events.items():
        end = ends[key]
        inside = time <= end
        final = transient.average(time, envelope, end - STEP_TAIL, end)
        times = [transient.settle_time(time[inside], envelope[inside], event, final, STEP_TOLERANCE * STEP_AMPLITUDE)]
        for values in common:
            level = transient.average(time, values, end - STEP_TAIL, end)
            times.append(transient.settle_time(time[inside], values[inside], event, level, STEP_CM_TOLERANCE))
        figures[f"settle_{key}_us"] = max(times) * 1e6
        relative = transient.settle_time(time[inside], envelope[inside], event, final, STEP_RELATIVE * final)
        figures[f"settle_1pct_{key}_us"] = relative * 1e6

        # ready: down within the latency of the request, up once the filter has settled
        falls.append(_one_edge(ready_down, requests[key], requests[key] + STEP_LATENCY, f"ready ({key})") - requests[key])
        rise = _one_edge(ready_up, event, end, f"ready after the change ({key})")
        settled = max(figures[f"settle_{key}_us"], figures[f"settle_1pct_{key}_us"])
        figures[f"ready_margin_{key}_us"] = (rise - event) * 1e6 - settled
    figures["settle_us"] = max(figures["settle_ab_us"], figures["settle_ba_us"])
    figures["settle_1pct_us"] = max(figures["settle_1pct_ab_us"], figures["settle_1pct_ba_us"])
    figures["ready_margin_us"] = min(figures["ready_margin_ab_us"], figures["ready_margin_ba_us"])
    figures["ready_fall_ns"] = max(falls) * 1e9
    return figures | operating_point(folder, ("a",))


OTA_SIZES = {"gc": 4.0, "unit": 1.0, "fed": 1.12, "q1": 2.07, "q2": 1.065}
GU = 17.6e-6                    # range A unit transconductance, per side
# Gc is a main transconductor less a cancelling one: its pair gm says nothing of
# the composite's degeneration, so none is printed for it.
COMPOSITE = {"gc"}


def cubic_fit(drive, current, span):
    """g1 and g3 of current = g1 v + g3 v^3 + g5 v^5 over |v| <= span."""
    inside = np.abs(drive) <= span * (1 + 1e-9)
    if inside.sum() < 8:
        raise MeasurementError("too few points for the cubic fit")
    v = drive[inside]
    basis = np.column_stack((v, v ** 3, v ** 5))
    (g1, g3, _), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return float(g1), float(g3)


def ota(folder):
    figures, gm = {}, {}
    for key in RANGES:
        op = read_table(folder / f"ota_{key}_op.txt", rows=1)
        dc = read_table(folder / f"ota_{key}_dc.txt")
        drive = read_table(folder / f"ota_{key}_in.txt", complex_data=True)
        load = read_table(folder / f"ota_{key}_out.txt", complex_data=True)
        omega = 2 * np.pi * drive["frequency"]
        for size in OTA_SIZES:
            transconductance = float(np.real(column(drive, f"gm_ac_{size}")[0]))
            if transconductance <= 0:
                raise MeasurementError(f"{size}: Gm {transconductance:g} S is not positive")
            pair = abs(float(column(op, f"gm_{size}")[0])) / abs(float(column(op, f"id_{size}")[0]))
            g1, g3 = cubic_fit(next(iter(dc.values())), column(dc, f"io_{size}"), 0.2)
            gm[(size, key)] = transconductance
            figures[f"gm_{size}_{key}_us"] = transconductance * 1e6
            figures[f"gmid_{size}_{key}"] = pair
            if size not in COMPOSITE:
                figures[f"deg_{size}_{key}"] = abs(float(column(op, f"gm_{size}")[0])) / (2 * transconductance) - 1
            figures[f"cubic_{size}_{key}"] = g3 / g1
            figures[f"cin_{size}_{key}_ff"] = float(np.imag(column(drive, f"yin_{size}")[-1]) / omega[-1]) * 1e15
            figures[f"cout_{size}_{key}_ff"] = float(np.imag(column(load, f"yout_{size}")[-1]) / omega[-1]) * 1e15
            figures[f"gout_{size}_{key}_us"] = float(np.real(column(load, f"yout_{size}")[0])) * 1e6
    for size, units in OTA_SIZES.items():
        figures[f"gm_ratio_{size}"] = gm[(size, "b")] / gm[(size, "a")]
        figures[f"gm_error_{size}_pct"] = (gm[(size, "a")] / (units * GU) - 1) * 100
    return figures | fallbacks(folder)


PROTOTYPE = {"a": 0.5e6, "b": 1e6}   # f_p of each range
INJECTED = 1e-6                 # ratios bench test current, per side


def _response(folder, key, node, where, rotation):
    path = folder / f"ratios_{key}_{node}_{where}_{rotation}.txt"
    table = read_table(path, complex_data=True)
    return table["frequency"], column(table, "vd", path)


def ratios(folder):
    """The three sizing ratios and C_T of each node position and range."""
    figures = {}
    for key, f_if in RANGES.items():
        omega_p = 2 * np.pi * PROTOTYPE[key]
        currents = read_table(folder / f"ratios_{key}_op.txt", rows=1)
        capacitances, alphas, epsilons, gammas = [], [], [], []
        for node in NODES:
            freq, wanted = _response(folder, key, node, "node", "pos")
            _, image = _response(folder, key, node, "node", "neg")
            _, through = _response(folder, key, node, "sum", "pos")
            # the mean of the two rotations cancels the pair's Gc coupling
            own = (INJECTED / wanted + INJECTED / image) / 2
            capacitance = float(np.imag(response.at(freq, own, 1e6)) / (2 * np.pi * 1e6))
            loss = float(np.real(own[0]))
            if loss <= 0 or capacitance <= 0:
                raise MeasurementError(f"{node}: node loss {loss:g} S or capacitance {capacitance:g} F is not positive")
            transfer = through / wanted
            lag = -float(np.angle(response.at(freq, transfer, f_if)))
            if lag <= 0:
                raise MeasurementError(f"{node}: the cascode transfer leads at f_IF")
            alpha = omega_p * capacitance / loss
            epsilon = f_if / PROTOTYPE[key] * np.tan(lag)
            gamma = 1 / abs(transfer[0]) - 1
            figures[f"ct_{node}_{key}_pf"] = capacitance * 1e12
            figures[f"alpha_{node}_{key}"] = alpha
            figures[f"eps_{node}_{key}"] = epsilon
            figures[f"phf_{node}_{key}_mhz"] = f_if / np.tan(lag) / 1e6
            figures[f"gamma_{node}_{key}"] = gamma
            figures[f"vds5_{node}_{key}_mv"] = float(column(currents, f"vds5_{node}")[0]) * 1e3
            capacitances.append(capacitance)
            alphas.append(alpha)
            epsilons.append(epsilon)
            gammas.append(gamma)
        figures[f"ct_spread_{key}_pct"] = (max(capacitances) - min(capacitances)) / np.mean(capacitances) * 100
        figures[f"alpha_min_{key}"] = min(alphas)
        figures[f"eps_max_{key}"] = max(epsilons)
        figures[f"gamma_max_{key}"] = max(gammas)
    figures["eps_match_pct"] = max(abs(figures[f"eps_{node}_b"] / figures[f"eps_{node}_a"] - 1) for node in NODES) * 100
    return figures | operating_point(folder, RANGES)


def headroom(folder):
    """Least V_DS - V_DSAT of each leaf in both ranges, with the device that sets it."""
    try:
        texts = [(folder / name).read_text() for name in ("cells.spice", "run.sp")]
    except OSError as error:
        raise MeasurementError(f"{folder}: {error.strerror}: {error.filename}") from None
    cells, top = saturation.read_netlist(*texts)
    figures, notes, per_leaf = {}, [], {}
    for key in RANGES:
        least, skipped = saturation.margins(folder / f"headroom_{key}.txt", cells, top)
        for leaf, (margin, device, vds, vdsat) in sorted(least.items()):
            label = saturation.leaf_label(leaf)
            figures[f"hr_{label}_{key}_mv"] = margin * 1e3
            per_leaf[label] = min(per_leaf.get(label, margin), margin)
            notes.append(f"{leaf} range {key.upper()}: least margin {margin * 1e3:.1f} mV at {device} "
                         f"(V_DS {vds:.3f} V, V_DSAT {vdsat:.3f} V)")
        for reason, devices in skipped.items():
            notes.append(f"left out in range {key.upper()}, {reason}: {' '.join(devices)}")
    for label, margin in per_leaf.items():
        figures[f"hr_{label}_mv"] = margin * 1e3
    figures["hr_min_mv"] = min(per_leaf.values()) * 1e3
    path = folder / "sweep.txt"
    table = read_table(path)
    current = column(table, "idd", path)
    if len(current) < 20:
        raise MeasurementError(f"{path}: {len(current)} points, too few for a sweep")
    figures["crowbar_ua"] = float(np.max(current) - max(current[0], current[-1])) * 1e6
    return figures | operating_point(folder, RANGES, nodes=1), notes


def rangepin(folder):
    """Range A with range_b open against range A driven."""
    figures, centres = {}, {}
    for case in ("open", "driven"):
        path = folder / f"rangepin_{case}.txt"
        table = read_table(path, complex_data=True)
        centres[case] = response.passband(table["frequency"], column(table, "hi", path))["fc"]
        figures[f"fc_{case}_mhz"] = centres[case] / 1e6
    figures |= operating_point(folder, ("open", "driven"))
    figures["fc_open_err_pct"] = (centres["open"] / centres["driven"] - 1) * 100
    figures["idd_open_err_ua"] = (figures["op_idd_open_ma"] - figures["op_idd_driven_ma"]) * 1e3
    return figures


BENCHES = {"ratios": ratios, "ota": ota, "ac": ac_bench, "noise": noise_bench, "im3": im3, "offset": offset, "startup": startup,
           "startup_long": startup_long, "cmloop": cmloop, "pair": pair, "range_step": range_step,
           "headroom": headroom, "rangepin": rangepin}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m glemira.benches {{{','.join(BENCHES)}}} FOLDER", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(argv[2]))
        notes = []
        if isinstance(figures, tuple):
            figures, notes = figures
        lines = notes + [figure(name, value) for name, value in figures.items()]
    except MeasurementError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
