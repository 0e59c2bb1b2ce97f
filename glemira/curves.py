# =============================================================================
# curves.py: datasheet plots from a sign-off run's own tables
# =============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import benches, response, spectrum  # noqa: E402
from .data import MeasurementError, column, read_table  # noqa: E402

SIZE = (6.4, 3.0)
DPI = 90
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RANGE_SPAN = {"a": 6.0, "b": 8.0}   # MHz either side of zero
IM3_SPAN = 4.0                      # MHz either side of zero
IM3_POINTS = 1 << 14


def _colour(corner):
    return COLOURS.get(corner, "tab:grey")


def _folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing")
    return folder


def _save(figure, output, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return output


# ------------------------------------------------------------------ response
def signed_response(folder, key):
    """Signed frequency (MHz) and I output gain (dB) of one range."""
    tables = [read_table(folder / f"ac_{key}_{side}.txt", complex_data=True) for side in ("pos", "neg")]
    wanted, image = (column(table, "hi", folder) for table in tables)
    freq, freq_image = (column(table, "frequency", folder) for table in tables)
    axis, values = response.signed(freq, wanted, image, freq_image)
    return axis / 1e6, response.decibels(values)


def response_plot(run, corners, output, title):
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for panel, key in zip(panels, ("a", "b")):
        for corner in corners:
            axis, gain = signed_response(_folder(run, "ac", corner), key)
            panel.plot(axis, gain, color=_colour(corner), linewidth=0.9, label=corner)
        span = RANGE_SPAN[key]
        panel.set_xlim(-span, span)
        panel.set_ylim(-80, 5)
        panel.set_title(f"range {key.upper()}", fontsize=8)
        panel.set_xlabel("signed frequency (MHz)", fontsize=8)
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
    panels[0].set_ylabel("I output gain (dB)", fontsize=8)
    panels[0].legend(fontsize=7, loc="lower left")
    return _save(figure, output, title)


# ------------------------------------------------------------------ image rejection
def mismatch_series(values, row):
    """(sample, value) pairs of a row's mismatch samples, in sample order."""
    pairs = []
    for where, value, _ in values.get(row, []):
        words = where.split()
        if len(words) == 3 and words[1] == "sample" and words[2].isdigit():
            pairs.append((int(words[2]), value))
    if not pairs:
        raise MeasurementError(f"{row} has no mismatch samples")
    return sorted(pairs)


def mismatch_plot(values, rows, limits, output, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for row, colour in zip(rows, ("tab:blue", "tab:orange")):
        samples, levels = zip(*mismatch_series(values, row))
        axes.plot(samples, levels, "o", markersize=3.5, color=colour, label=row)
    for level, style in zip(limits, ("-", "--")):
        axes.axhline(level, color="black", linestyle=style, linewidth=0.8)
    axes.set_xlabel("mismatch sample at tt", fontsize=8)
    axes.set_ylabel("image rejection (dB)", fontsize=8)
    axes.set_ylim(min(limits) - 5, None)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    return _save(figure, output, title)


# ------------------------------------------------------------------ IM3
def im3_spectrum(folder):
    """Signed frequency (MHz) and level (dBc against the weaker tone) of the im3 run's I + jQ output."""
    path = Path(folder) / "im3.txt"
    table = read_table(path)
    start, length = benches.IM3_WINDOW
    tones = benches.IM3_TONES
    spectrum.check_periodic(length, (*tones, 2 * tones[0] - tones[1], 2 * tones[1] - tones[0]))
    grid, real = spectrum.uniform(table["time"], column(table, "vi", path), start, length, IM3_POINTS)
    _, imag = spectrum.uniform(table["time"], column(table, "vq", path), start, length, IM3_POINTS)
    lines = np.fft.fftshift(np.fft.fft(real + 1j * imag)) / IM3_POINTS
    freq = np.fft.fftshift(np.fft.fftfreq(IM3_POINTS, length / IM3_POINTS))
    carrier = min(abs(spectrum.tone(grid, real + 1j * imag, tone)) for tone in tones)
    if carrier <= 0:
        raise MeasurementError(f"{path}: a tone is missing from the output")
    return freq / 1e6, 20 * np.log10(np.maximum(np.abs(lines), 1e-30) / carrier)


def im3_plot(folder, output, title):
    freq, level = im3_spectrum(folder)
    inside = np.abs(freq) <= IM3_SPAN
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(freq[inside], -140, level[inside], color="tab:blue", linewidth=0.8)
    axes.set_xlim(-IM3_SPAN, IM3_SPAN)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("signed frequency (MHz)", fontsize=8)
    axes.set_ylabel("I + jQ output (dBc)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    return _save(figure, output, title)


# ------------------------------------------------------------------ noise
def input_noise_density(folder):
    """Frequency (MHz) and output noise density over the passband gain (nV per root Hz)."""
    path = Path(folder) / "noise_gain.txt"
    table = read_table(path, complex_data=True)
    gain = 10 ** (response.passband(table["frequency"], column(table, "hi", path))["gain_db"] / 20)
    path = Path(folder) / "noise_a.txt"
    table = read_table(path)
    return table["frequency"] / 1e6, column(table, "onoise_spectrum", path) / gain * 1e9


def noise_plot(run, corners, output, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        freq, density = input_noise_density(_folder(run, "noise", corner))
        axes.plot(freq, density, color=_colour(corner), linewidth=0.9, label=corner)
    low, high = benches.NOISE_BAND
    axes.axvspan(low / 1e6, high / 1e6, color="0.92")
    axes.set_xlabel("frequency (MHz)", fontsize=8)
    axes.set_ylabel("input-referred density (nV/rtHz)", fontsize=8)
    axes.set_ylim(0, None)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    return _save(figure, output, title)


# ------------------------------------------------------------------ drawn pair
def pair_plot(run, corners, output, title):
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=SIZE)
    for corner in corners:
        folder = _folder(run, "pair", corner)
        for key, style in (("a", "-"), ("b", "--")):
            freq, gain = benches.loop_gain(folder, f"pair_{key}_i")
            label = f"{corner}, range {key.upper()}"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=_colour(corner), linewidth=0.9, label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, color=_colour(corner), linewidth=0.9)
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("loop phase (deg)", fontsize=8)
    for panel in (magnitude, phase):
        panel.set_xlabel("frequency (Hz)", fontsize=8)
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
    magnitude.legend(fontsize=6)
    return _save(figure, output, title)
