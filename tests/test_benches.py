# =============================================================================
# test_benches.py: figures of each bench from synthetic data files
# =============================================================================

import numpy as np
import pytest

from conftest import butterworth_band, probe_records, write_operating_point, write_table
from glemira import benches, loop, transient
from glemira.data import MeasurementError, read_table

FREQ = np.linspace(5e3, 8e6, 1600)


def positive_response(freq, centre, half_width, leak_i, leak_q):
    """I and Q outputs for positive- and negative-frequency quadrature inputs."""
    wanted = butterworth_band(freq, centre, half_width) * np.exp(-1j * (freq - centre) / half_width)
    return {
        "pos": {"hi": wanted, "hq": -1j * wanted},
        "neg": {"hi": wanted * leak_i, "hq": 1j * wanted * leak_q},
    }


def write_ac(folder, leaks):
    for key, centre in (("a", 1.935e6), ("b", 3.87e6)):
        leak_i, leak_q = leaks[key]
        parts = positive_response(FREQ, centre, centre / 4, leak_i, leak_q)
        for sign, columns in parts.items():
            write_table(folder / f"ac_{key}_{sign}.txt", "frequency", FREQ, columns, complex_data=True)
    write_operating_point(folder)


def test_ac_figures(tmp_path):
    write_ac(tmp_path, {"a": (10 ** (-36 / 20), 10 ** (-33 / 20)), "b": (10 ** (-31 / 20), 10 ** (-38 / 20))})
    figures = benches.ac(tmp_path)
    assert figures["fc_a_mhz"] == pytest.approx(1.935, rel=1e-3)
    assert figures["fc_ratio"] == pytest.approx(2.0, rel=2e-3)
    assert figures["bw_a_mhz"] == pytest.approx(1.935 / 2, rel=3e-3)
    assert figures["gain_a_db"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("worse", ["i", "q"])
def test_ac_takes_the_worse_output(tmp_path, worse):
    low, high = 10 ** (-31 / 20), 10 ** (-37 / 20)
    leaks = (low, high) if worse == "i" else (high, low)
    write_ac(tmp_path, {"a": leaks, "b": leaks})
    figures = benches.ac(tmp_path)
    assert figures["irr_a_db"] == pytest.approx(31.0, abs=0.05)
    assert figures["irr_b_db"] == pytest.approx(31.0, abs=0.05)


def test_ac_missing_file_fails(tmp_path):
    write_ac(tmp_path, {"a": (0.01, 0.01), "b": (0.01, 0.01)})
    (tmp_path / "ac_b_neg.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.ac(tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency hi hi\n1e6 1.0 0.0\n2e6 1.0 zero\n")
    with pytest.raises(MeasurementError):
        read_table(path, complex_data=True)
    path.write_text("frequency hi hi\n1e6 1.0 0.0\n2e6 nan 0.0\n3e6 1 0\n")
    with pytest.raises(MeasurementError):
        read_table(path, complex_data=True)
    path.write_text("frequency hi hi\n1e6 1.0\n2e6 1.0\n3e6 1.0\n")
    with pytest.raises(MeasurementError):
        read_table(path, complex_data=True)
    path.write_text("frequency hi\n1e6 1.0\n2e6 1.0\n3e6 1.0\n")
    with pytest.raises(MeasurementError):
        read_table(path, complex_data=True)


def test_noise_uses_the_quadrature_gain(tmp_path):
    parts = positive_response(FREQ, 2.0e6, 0.5e6, 1e-3, 1e-3)
    write_table(tmp_path / "noise_gain.txt", "frequency", FREQ, {"hi": 0.5 * parts["pos"]["hi"], "hq": parts["pos"]["hq"]},
                complex_data=True)
    band = np.linspace(1e6, 3e6, 401)
    write_table(tmp_path / "noise_a.txt", "frequency", band, {"onoise_spectrum": np.full(band.shape, 100e-9)})
    write_operating_point(tmp_path, ("a",))
    figures = benches.noise_bench(tmp_path)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert figures["vout_a_uvrms"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vn_a_uvrms"] == pytest.approx(200.0, rel=1e-2)


def test_noise_with_the_q_phase_swapped_reads_far_higher(tmp_path):
    parts = positive_response(FREQ, 2.0e6, 0.5e6, 1e-3, 1e-3)
    band = np.linspace(1e6, 3e6, 401)
    write_table(tmp_path / "noise_a.txt", "frequency", band, {"onoise_spectrum": np.full(band.shape, 100e-9)})
    write_table(tmp_path / "noise_gain.txt", "frequency", FREQ, parts["neg"], complex_data=True)
    write_operating_point(tmp_path, ("a",))
    try:
        figures = benches.noise_bench(tmp_path)
    except MeasurementError:
        return
    assert figures["vn_a_uvrms"] > 10 * 100.0


def transient_two_tone(time, q_sign=1):
    tones = {1.95e6: 0.05, 2.05e6: 0.05, 1.85e6: 0.05 * 10 ** (-42 / 20), 2.15e6: 0.05 * 10 ** (-40 / 20),
             -1.85e6: 0.05 * 10 ** (-20 / 20)}
    signal = sum(amplitude * np.exp(2j * np.pi * frequency * time) for frequency, amplitude in tones.items())
    return signal.real, q_sign * signal.imag


def write_im3(folder, q_sign=1, order=1):
    time = np.sort(np.concatenate((np.linspace(0, 30e-6, 9000), np.random.default_rng(1).uniform(0, 30e-6, 3000))))
    in_phase, quadrature = transient_two_tone(time, q_sign)
    columns = {"vi": in_phase, "vq": quadrature}
    columns |= {f"vds5_{index}": 0.2 - 0.001 * (index if order > 0 else 15 - index) + 0.03 * np.sin(2e6 * time)
                for index in range(16)}
    write_table(folder / "im3.txt", "time", time, columns)
    write_operating_point(folder, ("a",))


@pytest.mark.parametrize("order", [1, -1])
def test_im3_of_known_tones(tmp_path, order):
    write_im3(tmp_path, order=order)
    figures = benches.im3(tmp_path)
    assert figures["im3_a_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["tone_a_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["m5_vds_min_mv"] == pytest.approx(200 - 15 - 30, rel=1e-2)


def test_im3_with_the_q_sign_swapped_fails_or_moves(tmp_path):
    write_im3(tmp_path, q_sign=-1)
    try:
        figures = benches.im3(tmp_path)
    except MeasurementError:
        return
    assert abs(figures["im3_a_dbc"] + 40.0) > 3


def test_offset_windows(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    values_i = np.where(time < 15e-6, 2e-3, -3e-3) + 1e-3 * np.exp(-time / 1e-6)
    values_q = np.where(time < 15e-6, -1e-3, 4e-3)
    write_table(tmp_path / "offset.txt", "time", time, {"vi": values_i, "vq": values_q})
    write_operating_point(tmp_path, ("a",))
    figures = benches.offset(tmp_path)
    assert figures["vos_i_a_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vos_q_a_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["vos_i_b_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["vos_q_b_mv"] == pytest.approx(4.0, abs=1e-3)


def test_offset_short_transient_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    write_table(tmp_path / "offset.txt", "time", time, {"vi": 0 * time, "vq": 0 * time})
    write_operating_point(tmp_path, ("a",))
    with pytest.raises(MeasurementError):
        benches.offset(tmp_path)


def startup_columns(time, errors, current=1e-3, vref=0.52):
    columns = {"idd": np.full(time.shape, current), "vref": np.full(time.shape, vref)}
    columns |= {f"cm_{index}": vref + np.asarray(errors[index]) + 0 * time for index in range(len(errors))}
    return columns


def write_startup(folder, fast_errors, slow_errors, keys=("a", "b"), currents=(0.9e-3, 1.7e-3)):
    """Fast-ramp records (with the kick in them) and slow-ramp records of both ranges."""
    fast_time = np.linspace(0, 72e-6, 7201)
    slow_time = np.linspace(0, 250e-6, 2501)
    for key, current in zip(keys, currents):
        fast = startup_columns(fast_time, fast_errors, current) | {"vsd_unit": np.full(fast_time.shape, 0.3),
                                                                    "vsd_gc": np.full(fast_time.shape, 0.6)}
        write_table(folder / f"startup_{key}_fast.txt", "time", fast_time, fast)
        write_table(folder / f"startup_{key}_slow.txt", "time", slow_time, startup_columns(slow_time, slow_errors))
    return fast_time


def kick_response(time, settled, peak, tau):
    """A node common mode that leaves its settled value at the kick and decays back after it."""
    start, end = benches.STARTUP_KICK
    after = np.clip(time - end, 0, None)
    response = np.where(time <= start, 0.0, np.where(time < end, peak, peak * np.exp(-after / tau)))
    return settled + response


def test_startup_known_figures(tmp_path):
    fast_time = write_startup(tmp_path, [2e-3] * 8, [3e-3] * 8)
    errors = [2e-3] * 8
    errors[3] = kick_response(fast_time, -4e-3, 0.6, 1e-6)
    write_startup(tmp_path, errors, [3e-3] * 8, keys=("a",))
    figures = benches.startup(tmp_path)
    assert figures["idd_a_ma"] == pytest.approx(0.9)
    assert figures["idd_b_ma"] == pytest.approx(1.7)
    assert figures["cm_err_fast_a_mv"] == pytest.approx(4.0)
    assert figures["cm_err_slow_a_mv"] == pytest.approx(3.0)
    assert figures["cm_err_kick_a_mv"] == pytest.approx(4.0, abs=0.01)
    # 0.6 V decaying with 1 us to within 5 mV of its settled value
    assert figures["recovery_a_us"] == pytest.approx(np.log(0.6 / 5e-3), abs=0.02)
    assert figures["recovery_b_us"] == pytest.approx(0.0)
    assert figures["vsd_unit_b_v"] == pytest.approx(0.3)
    assert figures["kick_overshoot_b_mv"] == pytest.approx(2.0)
    assert figures["vsd_gc_min_b_v"] == pytest.approx(0.6)


def test_startup_kick_overshoot_reads_the_q_node_after_the_kick(tmp_path):
    fast_time = write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    errors = [1e-3] * 8
    errors[0] = kick_response(fast_time, 0.0, 1.2, 1e-6)
    errors[1] = np.where(fast_time < benches.STARTUP_KICK[1], -0.45, 0.0)
    errors[1] = errors[1] + 0.3 * np.exp(-np.clip(fast_time - 43e-6, 0, None) / 1e-6) * (fast_time >= 43e-6)
    columns = startup_columns(fast_time, errors) | {"vsd_unit": np.full(fast_time.shape, 0.3)}
    columns["vsd_gc"] = np.where(fast_time < benches.STARTUP_KICK[1], 1.1, 0.6 - 0.5 * errors[1])
    write_table(tmp_path / "startup_a_fast.txt", "time", fast_time, columns)
    figures = benches.startup(tmp_path)
    assert figures["kick_overshoot_a_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["vsd_gc_min_a_v"] == pytest.approx(0.45, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_the_worst_node_and_case(tmp_path, order):
    fast = order * np.array([1, 2, 3, 4, -20, 5, 6, 7]) * 1e-3
    slow = order * np.array([1, 2, -9, 4, 3, 5, 6, 7]) * 1e-3
    write_startup(tmp_path, fast, slow, keys=("a",))
    write_startup(tmp_path, slow, fast, keys=("b",))
    figures = benches.startup(tmp_path)
    assert figures["cm_err_a_mv"] == pytest.approx(20.0)
    assert figures["cm_err_slow_a_mv"] == pytest.approx(9.0)
    assert figures["cm_err_b_mv"] == pytest.approx(20.0)
    assert figures["cm_err_fast_b_mv"] == pytest.approx(9.0)
    assert figures["cm_err_kick_b_mv"] == pytest.approx(9.0)


def test_startup_counts_an_oscillation_at_its_peak(tmp_path):
    slow_time = np.linspace(0, 250e-6, 25001)
    cycle = 0.45 * np.sin(2 * np.pi * slow_time / 2.46e-6)
    write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    columns = startup_columns(slow_time, [cycle, -cycle] + [1e-3] * 6)
    write_table(tmp_path / "startup_b_slow.txt", "time", slow_time, columns)
    figures = benches.startup(tmp_path)
    assert figures["cm_err_slow_b_mv"] == pytest.approx(450, rel=1e-3)
    assert figures["cm_err_b_mv"] == pytest.approx(450, rel=1e-3)
    assert figures["cm_err_a_mv"] == pytest.approx(1.0)


def test_startup_kick_that_never_recovers_fails(tmp_path):
    fast_time = write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    stuck = [1e-3] * 8
    stuck[0] = np.where(fast_time < benches.STARTUP_KICK[0], 1e-3, 0.4 * np.sin(2 * np.pi * fast_time / 2.46e-6))
    write_startup(tmp_path, stuck, [1e-3] * 8, keys=("b",))
    with pytest.raises(MeasurementError):
        benches.startup(tmp_path)


def test_startup_missing_node_fails(tmp_path):
    write_startup(tmp_path, [1e-3] * 7, [1e-3] * 8)
    with pytest.raises(MeasurementError):
        benches.startup(tmp_path)


def test_startup_missing_slow_record_fails(tmp_path):
    write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    (tmp_path / "startup_a_slow.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.startup(tmp_path)


def test_startup_garbled_record_fails(tmp_path):
    write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    path = tmp_path / "startup_b_fast.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.startup(tmp_path)


def test_startup_short_record_fails(tmp_path):
    write_startup(tmp_path, [1e-3] * 8, [1e-3] * 8)
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "startup_a_slow.txt", "time", time, startup_columns(time, [1e-3] * 8))
    with pytest.raises(MeasurementError):
        benches.startup(tmp_path)


def test_startup_long_known_figures(tmp_path):
    short_time = np.linspace(0, 62e-6, 6201)
    long_time = np.linspace(0, 1.05e-3, 10501)
    start, end = benches.STARTUP_LONG_KICK
    down = 2e-3 + np.where(short_time <= start, 0.0,
                           np.where(short_time < end, -0.5, -0.5 * np.exp(-np.clip(short_time - end, 0, None) / 0.5e-6)))
    for key, current in (("a", 0.95e-3), ("b", 1.9e-3)):
        short = startup_columns(short_time, [down] + [-6e-3] * 7, current)
        write_table(tmp_path / f"startup_{key}_short.txt", "time", short_time, short)
        write_table(tmp_path / f"startup_{key}_long.txt", "time", long_time, startup_columns(long_time, [7e-3] * 8))
    figures = benches.startup_long(tmp_path)
    assert figures["idd_b_ma"] == pytest.approx(1.9)
    assert figures["cm_err_short_a_mv"] == pytest.approx(6.0)
    assert figures["cm_err_long_a_mv"] == pytest.approx(7.0)
    assert figures["cm_err_down_a_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["cm_err_a_mv"] == pytest.approx(7.0)
    assert figures["recovery_down_a_us"] == pytest.approx(0.5 * np.log(0.5 / 5e-3), abs=0.02)


def write_loop(folder, key, node, freq, loop_gain):
    """Probe records of a loop whose driver barely loads: 1 kOhm into 1 nS."""
    driver, load, probe = probe_records(loop_gain, 1e3, 1e-9)
    write_table(folder / f"cmloop_{key}_{node}_v.txt", "frequency", freq, {"vfb": driver, "vctl": load},
                complex_data=True)
    write_table(folder / f"cmloop_{key}_{node}_i.txt", "frequency", freq, {"iprobe": probe}, complex_data=True)


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain, first, second):
    freq = np.logspace(2, 10, 200001)
    loop_gain = two_pole(freq, gain, first, second)
    index = np.argmin(np.abs(np.abs(loop_gain) - 1))
    return 180 + np.degrees(np.angle(loop_gain[index]))


@pytest.mark.parametrize("order", [0, 1])
def test_cmloop_takes_the_least_margin_and_gain(tmp_path, order):
    freq = np.logspace(0, 9, 361)
    seconds = [20e6, 8e6, 40e6, 30e6]
    gains = [3000, 1000, 2000, 5000]
    if order:
        seconds.reverse()
        gains.reverse()
    for key in ("a", "b"):
        for node, second, gain in zip(benches.NODES, seconds, gains):
            write_loop(tmp_path, key, node, freq, two_pole(freq, gain, 10e3, second))
        write_cross(tmp_path, key, freq, [0.1, 0.3, 0.2, 0.05][::1 - 2 * order])
    write_operating_point(tmp_path)
    figures = benches.cmloop(tmp_path)
    least = min(expected_margin(gain, 10e3, second) for gain, second in zip(gains, seconds))
    assert figures["pm_a_deg"] == pytest.approx(least, abs=0.5)
    assert figures["pm_b_deg"] == pytest.approx(figures["pm_a_deg"])
    assert figures["dc_gain_a_db"] == pytest.approx(60, abs=0.01)
    assert figures["cm_cross_a"] == pytest.approx(0.3, rel=1e-3)


def test_cmloop_missing_injection_fails(tmp_path):
    freq = np.logspace(0, 9, 361)
    for key in ("a", "b"):
        for node in benches.NODES:
            write_loop(tmp_path, key, node, freq, two_pole(freq, 1000, 10e3, 20e6))
        write_cross(tmp_path, key, freq, [0.1] * 4)
    write_operating_point(tmp_path)
    (tmp_path / "cmloop_b_n2_2_i.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.cmloop(tmp_path)


def write_cross(folder, key, freq, peaks):
    for node, peak in zip(benches.NODES, peaks):
        shape = peak / (1 + ((np.log10(freq) - 7) / 0.5) ** 2)
        columns = {"cm_i": np.full(freq.shape, 2e3 + 0j), "cm_q": 2e3 * shape * np.exp(1j * np.log(freq))}
        write_table(folder / f"cross_{key}_{node}.txt", "frequency", freq, columns, complex_data=True)


STEP_REQUESTS = (42e-6, 84e-6)     # range_req edges of the deck
STEP_FOLLOW = 80e-9                # range_b and ready after range_req


def logic(time, *edges, high=1.8):
    """A logic record that toggles at each of edges, starting low."""
    return high * (np.searchsorted(np.asarray(edges), time, side="right") % 2)


def write_range_step(folder, tail=0.0, ready_after=(40e-6, 40e-6), follow=STEP_FOLLOW):
    """Envelope steps with time constants of 0.4 us (to range B) and 0.8 us (back to range A).

    tail adds a slow part after the change to range B, 5 us long, of that many volts.
    ready rises ready_after each change of range_b; None leaves it low.
    """
    time = np.linspace(0, 144e-6, 144001)
    level_a, level_b = 0.05, 0.02
    up, down = (request + follow for request in STEP_REQUESTS)
    after_ab, after_ba = time - up, time - down
    envelope = np.where(time < up, level_a,
                        np.where(time < down,
                                 level_b + (level_a - level_b) * np.exp(-after_ab / 0.4e-6) + tail * np.exp(-after_ab / 5e-6),
                                 level_a + (level_b - level_a) * np.exp(-after_ba / 0.8e-6)))
    phase = 2 * np.pi * 2.5e6 * time
    ready_edges = [41e-6, up]
    if ready_after[0] is not None:
        ready_edges.append(up + ready_after[0])
    ready_edges.append(down)
    if ready_after[1] is not None:
        ready_edges.append(down + ready_after[1])
    columns = {"vi": envelope * np.cos(phase), "vq": envelope * np.sin(phase), "cmi": 0 * time + 0.52,
               "cmq": 0 * time + 0.52, "vref": 0 * time + 0.52, "request": logic(time, *STEP_REQUESTS),
               "range": logic(time, up, down), "vready": logic(time, *sorted(ready_edges))}
    write_table(folder / "range_step.txt", "time", time, columns)
    write_operating_point(folder, ("a",))


def test_range_step_settling(tmp_path):
    write_range_step(tmp_path)
    figures = benches.range_step(tmp_path)
    tolerance = benches.STEP_TOLERANCE * benches.STEP_AMPLITUDE
    assert figures["settle_ab_us"] == pytest.approx(0.4 * np.log(0.03 / tolerance), rel=0.01)
    assert figures["settle_ba_us"] == pytest.approx(0.8 * np.log(0.03 / tolerance), rel=0.01)
    assert figures["settle_us"] == figures["settle_ba_us"]
    assert figures["settle_1pct_ab_us"] == pytest.approx(0.4 * np.log(0.03 / (0.01 * 0.02)), rel=0.01)
    assert figures["settle_1pct_ba_us"] == pytest.approx(0.8 * np.log(0.03 / (0.01 * 0.05)), rel=0.01)
    assert figures["settle_1pct_us"] == figures["settle_1pct_ba_us"]


def test_range_step_relative_figure_sees_a_slow_tail(tmp_path):
    write_range_step(tmp_path, tail=0.4e-3)
    figures = benches.range_step(tmp_path)
    assert figures["settle_ab_us"] < 3
    assert figures["settle_1pct_ab_us"] == pytest.approx(5 * np.log(2), rel=0.05)
    assert figures["settle_1pct_us"] == figures["settle_1pct_ab_us"]


def test_range_step_ready_margin_and_fall(tmp_path):
    write_range_step(tmp_path)
    figures = benches.range_step(tmp_path)
    settled_ab = 0.4 * np.log(0.03 / (0.01 * 0.02))
    settled_ba = 0.8 * np.log(0.03 / (0.01 * 0.05))
    assert figures["ready_margin_ab_us"] == pytest.approx(40 - settled_ab, abs=0.01)
    assert figures["ready_margin_ba_us"] == pytest.approx(40 - settled_ba, abs=0.01)
    assert figures["ready_margin_us"] == figures["ready_margin_ba_us"]
    assert figures["ready_fall_ns"] == pytest.approx(80, abs=1.5)


@pytest.mark.parametrize("early", [0, 1])
def test_range_step_early_ready_is_negative_in_either_direction(tmp_path, early):
    ready_after = [40e-6, 40e-6]
    ready_after[early] = 1e-6
    write_range_step(tmp_path, ready_after=tuple(ready_after))
    figures = benches.range_step(tmp_path)
    key = ("ab", "ba")[early]
    assert figures[f"ready_margin_{key}_us"] < -0.5
    assert figures["ready_margin_us"] == figures[f"ready_margin_{key}_us"]


def test_range_step_ready_that_never_rises_fails(tmp_path):
    write_range_step(tmp_path, ready_after=(40e-6, None))
    with pytest.raises(MeasurementError, match="ready after the change"):
        benches.range_step(tmp_path)


def test_range_step_late_range_b_fails(tmp_path):
    write_range_step(tmp_path, follow=200e-9)
    with pytest.raises(MeasurementError, match="range_b"):
        benches.range_step(tmp_path)


def test_range_step_without_logic_records_fails(tmp_path):
    write_range_step(tmp_path)
    table = (tmp_path / "range_step.txt").read_text().splitlines()
    header = table[0].split()
    keep = [index for index, name in enumerate(header) if name != "vready"]
    (tmp_path / "range_step.txt").write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in table))
    with pytest.raises(MeasurementError, match="vready"):
        benches.range_step(tmp_path)


def test_edges_interpolate_and_tell_rising_from_falling():
    time = np.linspace(0, 10e-9, 11)
    values = np.interp(time, [0, 2e-9, 3e-9, 7e-9, 8e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    rising, falling = transient.edges(time, values)
    assert rising == pytest.approx([2.5e-9])
    assert falling == pytest.approx([7.5e-9])


def test_edges_of_a_flat_record_fail():
    with pytest.raises(MeasurementError, match="never switches"):
        transient.edges(np.linspace(0, 1, 5), np.full(5, 0.9))


def test_range_step_unsettled_fails(tmp_path):
    time = np.linspace(0, 144e-6, 14401)
    ramp = 0.05 * time / 144e-6
    up, down = (request + STEP_FOLLOW for request in STEP_REQUESTS)
    columns = {"vi": ramp, "vq": 0 * time, "cmi": 0 * time, "cmq": 0 * time, "vref": 0 * time,
               "request": logic(time, *STEP_REQUESTS), "range": logic(time, up, down),
               "vready": logic(time, 41e-6, up, up + 40e-6, down, down + 40e-6)}
    write_table(tmp_path / "range_step.txt", "time", time, columns)
    with pytest.raises(MeasurementError):
        benches.range_step(tmp_path)


def write_ota(folder, scale=1.0):
    sizes = {"gc": (70.4e-6, -2.5, 1.3), "unit": (17.6e-6, -15.0, 0.3), "fed": (17.6e-6, -9.0, 0.5), "q1": (32.5e-6, -17.0, 0.25),
             "q2": (13.5e-6, -16.0, 0.3)}
    freq = np.array([1e5, 5e6, 1e7])
    sweep = np.linspace(-0.2, 0.2, 81)
    for key, factor in (("a", 1.0), ("b", 2.0 * scale)):
        op, dc, drive, load = {}, {}, {}, {}
        for size, (gm, cubic, degeneration) in sizes.items():
            op[f"gm_{size}"] = [2 * gm * factor * (1 + degeneration)]
            op[f"id_{size}"] = [-2 * gm * factor * (1 + degeneration) / 12.0]
            dc[f"io_{size}"] = gm * factor * (sweep + cubic * sweep ** 3)
            drive[f"gm_ac_{size}"] = np.full(3, gm * factor + 0j)
            drive[f"yin_{size}"] = 2j * np.pi * freq * 50e-15
            load[f"yout_{size}"] = 1e-6 + 2j * np.pi * freq * 20e-15
        write_table(folder / f"ota_{key}_op.txt", "frequency", [0.0], op)
        write_table(folder / f"ota_{key}_dc.txt", "v-sweep", sweep, dc)
        write_table(folder / f"ota_{key}_in.txt", "frequency", freq, drive, complex_data=True)
        write_table(folder / f"ota_{key}_out.txt", "frequency", freq, load, complex_data=True)
    write_operating_point(folder, ())


def test_ota_figures(tmp_path):
    write_ota(tmp_path)
    figures = benches.ota(tmp_path)
    assert figures["gm_unit_a_us"] == pytest.approx(17.6, rel=1e-6)
    assert figures["gm_error_unit_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gm_ratio_gc"] == pytest.approx(2.0, rel=1e-9)
    assert figures["cubic_unit_a"] == pytest.approx(-15.0, rel=1e-3)
    assert figures["cubic_gc_b"] == pytest.approx(-2.5, rel=1e-3)
    assert figures["deg_unit_a"] == pytest.approx(0.3, rel=1e-6)
    assert "deg_gc_a" not in figures
    assert figures["gmid_q1_a"] == pytest.approx(12.0, rel=1e-6)
    assert figures["cin_unit_a_ff"] == pytest.approx(50.0, rel=1e-6)
    assert figures["cout_gc_b_ff"] == pytest.approx(20.0, rel=1e-6)
    assert figures["gout_q2_a_us"] == pytest.approx(1.0, rel=1e-6)


def test_ota_range_ratio_is_not_fixed(tmp_path):
    write_ota(tmp_path, scale=1.01)
    assert benches.ota(tmp_path)["gm_ratio_unit"] == pytest.approx(2.02, rel=1e-9)


def test_ota_missing_table_fails(tmp_path):
    write_ota(tmp_path)
    (tmp_path / "ota_b_dc.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.ota(tmp_path)


def write_ratios(folder, losses, capacitances, poles, gammas, gc=70e-6):
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    for key in ("a", "b"):
        scale = 1 if key == "a" else 2
        write_table(folder / f"ratios_{key}_op.txt", "frequency", [0.0],
                    {f"vds5_{node}": [0.2 * scale] for node in benches.NODES})
        for node, loss, capacitance, pole, gamma in zip(benches.NODES, losses, capacitances, poles, gammas):
            own = loss * scale + s * capacitance
            for rotation, sign in (("pos", 1), ("neg", -1)):
                node_voltage = benches.INJECTED / (own + sign * 1j * gc * scale)
                transfer = (1 - gamma) / (1 + s / (2 * np.pi * pole * scale))
                write_table(folder / f"ratios_{key}_{node}_node_{rotation}.txt", "frequency", freq,
                            {"vd": node_voltage}, complex_data=True)
                write_table(folder / f"ratios_{key}_{node}_sum_{rotation}.txt", "frequency", freq,
                            {"vd": node_voltage * transfer}, complex_data=True)
    write_operating_point(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_of_known_nodes(tmp_path, order):
    losses = [0.40e-6, 0.35e-6, 0.38e-6, 0.30e-6][::order]
    capacitances = [5.60e-12, 5.62e-12, 5.61e-12, 5.66e-12][::order]
    poles = [230e6, 290e6, 250e6, 300e6][::order]
    gammas = [0.04, 0.03, 0.02, 0.01][::order]
    write_ratios(tmp_path, losses, capacitances, poles, gammas)
    figures = benches.ratios(tmp_path)
    first = benches.NODES[0]
    assert figures[f"ct_{first}_a_pf"] == pytest.approx(capacitances[0] * 1e12, rel=1e-3)
    assert figures[f"alpha_{first}_a"] == pytest.approx(2 * np.pi * 0.5e6 * capacitances[0] / losses[0], rel=2e-3)
    assert figures[f"phf_{first}_a_mhz"] == pytest.approx(poles[0] / 1e6, rel=1e-3)
    assert figures[f"eps_{first}_a"] == pytest.approx(4 * 2e6 / poles[0], rel=1e-3)
    assert figures[f"gamma_{first}_a"] == pytest.approx(gammas[0] / (1 - gammas[0]), rel=1e-3)
    assert figures["alpha_min_a"] == pytest.approx(2 * np.pi * 0.5e6 * 5.60e-12 / 0.40e-6, rel=2e-3)
    assert figures["eps_max_a"] == pytest.approx(8e6 / 230e6, rel=1e-3)
    assert figures["gamma_max_b"] == pytest.approx(0.04 / 0.96, rel=1e-3)
    assert figures["ct_spread_a_pct"] == pytest.approx(0.06 / 5.6225 * 100, rel=1e-2)
    assert figures["eps_match_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures[f"vds5_{first}_b_mv"] == pytest.approx(400.0)


def test_ratios_missing_rotation_fails(tmp_path):
    write_ratios(tmp_path, [0.4e-6] * 4, [5.6e-12] * 4, [250e6] * 4, [0.03] * 4)
    (tmp_path / f"ratios_b_{benches.NODES[2]}_node_neg.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.ratios(tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_pair_takes_the_least_margin_of_both_paths_and_ranges(tmp_path, order):
    freq = np.logspace(0, 9, 361)
    seconds = {("a", "i"): 20e6, ("a", "q"): 9e6, ("b", "i"): 30e6, ("b", "q"): 25e6}
    if order:
        seconds = dict(zip(seconds, reversed(list(seconds.values()))))
    for (key, path_name), second in seconds.items():
        driver, load, probe = probe_records(two_pole(freq, 1000, 10e3, second), 1e3, 1e-9)
        write_table(tmp_path / f"pair_{key}_{path_name}_v.txt", "frequency", freq, {"vfb": driver, "vctl": load},
                    complex_data=True)
        write_table(tmp_path / f"pair_{key}_{path_name}_i.txt", "frequency", freq, {"iprobe": probe}, complex_data=True)
    write_operating_point(tmp_path, nodes=2)
    figures = benches.pair(tmp_path)
    assert figures["op_cm_err_b_mv"] == pytest.approx(2.0)
    assert figures["pm_deg"] == pytest.approx(expected_margin(1000, 10e3, 9e6), abs=0.5)
    (tmp_path / "pair_b_q_v.txt").write_text("frequency vfb vfb vctl vctl\n1 nan 0 1 0\n2 1 0 1 0\n")
    with pytest.raises(MeasurementError):
        benches.pair(tmp_path)
