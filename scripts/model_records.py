#!/usr/bin/env python3
# =============================================================================
# model_records.py: records of the real-number model outside CI
# =============================================================================
"""Three records, each a short text and a PNG under doc/:

    python3 scripts/model_records.py response RUNS STEM RUN_NAME
    python3 scripts/model_records.py twotone PARAMS STEM RUN_NAME
    python3 scripts/model_records.py mismatch PARAMS,SAMPLE_RUNS STEM RUN_NAME

response reads the model bench's run folders (RUNS/CORNER) and sets the
model's I+jQ response from -8 to +8 MHz beside the transistors' at every
corner. twotone builds the model with one parameter file and sweeps the
level of the complex two-tone of the im3 testbench in range A. mismatch
draws each path's Gm and C errors from the spread of the model bench's own
block runs over a mismatch run (SAMPLE_RUNS/CORNER_sample_N) and gives the
model's image rejection.
"""

import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from glemira import benches, model, response, spectrum  # noqa: E402
from glemira.data import MeasurementError, column, read_table  # noqa: E402

SWEEP = np.linspace(5e3, 8e6, 1600)
LEVELS_MV = (10, 20, 35, 50, 70, 100)   # each tone, peak differential
TWOTONE_SOURCES = ("model/glemira_model_twotone_tb.sv", "model/glemira_model.sv")
IMPULSE_SOURCES = ("model/glemira_model_tb.sv", "model/glemira_model.sv")
MISMATCH_SAMPLES = 100
MISMATCH_SEED = 1


# ------------------------------------------------------------------ response at every corner

def transistor_response(folder, key):
    tables = [read_table(folder / f"ac_{key}_{side}.txt", complex_data=True) for side in ("pos", "neg")]
    return response.signed(tables[0]["frequency"], column(tables[0], "hi"), column(tables[1], "hi"),
                           tables[1]["frequency"])


def response_record(runs, stem, run_name):
    corners = sorted(path.name for path in Path(runs).iterdir() if (path / "impulse.txt").is_file())
    if not corners:
        raise MeasurementError(f"{runs}: no model bench run with an impulse.txt")
    lines = [f"Glemira real-number model against the transistors, I output, from {run_name}.", "",
             "The model's response comes from its impulse responses under Verilator, the transistors'",
             "from the ac testbench on the whole filter with the extracted pair, both in the same run.", "",
             f"{'corner':<8} {'range':<5} {'fc model':>9} {'fc trans':>9} {'bw model':>9} {'bw trans':>9}"
             f" {'gain model':>10} {'gain trans':>10}",
             f"{'':<8} {'':<5} {'(MHz)':>9} {'(MHz)':>9} {'(MHz)':>9} {'(MHz)':>9} {'(dB)':>10} {'(dB)':>10}"]
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), dpi=100, sharey=True)
    for corner in corners:
        folder = Path(runs) / corner
        modelled = model.impulse_responses(folder / "impulse.txt", SWEEP)
        for index, key in enumerate(model.RANGE_KEYS):
            axis, values = response.signed(SWEEP, *modelled[key], SWEEP)
            band = response.passband(axis, values)
            measured_axis, measured = transistor_response(folder / "filter", key)
            reference = response.passband(measured_axis, measured)
            lines.append(f"{corner:<8} {key.upper():<5} {band['fc'] / 1e6:9.4f} {reference['fc'] / 1e6:9.4f}"
                         f" {band['bw'] / 1e6:9.4f} {reference['bw'] / 1e6:9.4f}"
                         f" {band['gain_db']:10.2f} {reference['gain_db']:10.2f}")
            line, = axes[index].plot(axis / 1e6, response.decibels(values), label=f"{corner} model")
            axes[index].plot(measured_axis / 1e6, response.decibels(measured), "--", color=line.get_color(),
                             label=f"{corner} transistors")
    for index, key in enumerate(model.RANGE_KEYS):
        axes[index].set_title(f"range {key.upper()}")
        axes[index].set_xlabel("frequency (MHz)")
        axes[index].set_xlim(-8, 8)
        axes[index].set_ylim(-80, 5)
        axes[index].grid(True, alpha=0.3)
    axes[0].set_ylabel("I output gain (dB)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Model and transistors, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    Path(f"{stem}.txt").write_text("\n".join(lines) + "\n")
    return lines


# ------------------------------------------------------------------ two-tone level sweep

def twotone_record(params, stem, run_name):
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as work:
        work = Path(work)
        (work / "glemira_params.svh").write_text(Path(params).read_text())
        command = ["verilator", "--binary", "--timing", "-Wall", "--unroll-count", "1", f"-I{work}",
                   "-Mdir", str(work / "obj"), "--top-module", "glemira_model_twotone_tb",
                   *(str(ROOT / name) for name in TWOTONE_SOURCES)]
        subprocess.run(command, check=True, capture_output=True)
        rows = []
        for level in LEVELS_MV:
            subprocess.run([str(work / "obj" / "Vglemira_model_twotone_tb"), f"+amplitude={level * 1e-3:g}"],
                           cwd=work, check=True, capture_output=True)
            table = read_table(work / "twotone.txt")
            distortion, carriers, _ = spectrum.im3(table["time"], column(table, "vi"), column(table, "vq"),
                                                   *benches.IM3_TONES, *benches.IM3_WINDOW)
            rows.append((level, distortion, min(carriers) * 1e3))
    lines = [f"Glemira real-number model, range A in-band IM3 against the level of each tone, from {run_name}.",
             "", "Complex tones at 1.95 and 2.05 MHz, the im3 testbench's window and rule; the model's cubic",
             "terms are those of each transconductor alone, from the model bench's dc sweeps.", "",
             f"{'tone (mV)':>10} {'IM3 (dBc)':>10} {'output (mV)':>12}"]
    lines += [f"{level:10d} {distortion:10.2f} {carrier:12.2f}" for level, distortion, carrier in rows]
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot([row[0] for row in rows], [row[1] for row in rows], "o-")
    axes.set_xscale("log")
    axes.set_xlabel("each tone, peak differential (mV)")
    axes.set_ylabel("IM3 (dBc)")
    axes.grid(True, alpha=0.3)
    axes.set_title("\n".join(textwrap.wrap(f"Model two-tone, range A, {run_name}", 70)), fontsize=7)
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    Path(f"{stem}.txt").write_text("\n".join(lines) + "\n")
    return lines


# ------------------------------------------------------------------ image rejection under mismatch

def sample_folders(runs):
    folders = sorted(path for path in Path(runs).iterdir() if "_sample_" in path.name)
    if len(folders) < 10:
        raise MeasurementError(f"{runs}: {len(folders)} mismatch samples, too few for a spread")
    return folders


def spreads(runs):
    """Relative sigma of each transconductor's Gm and of the node capacitance, per range."""
    folders = sample_folders(runs)
    otas = [model.transconductors(folder / "transconductors") for folder in folders]
    node_values = [model.nodes(folder / "nodes") for folder in folders]
    found = {}
    for key in model.RANGE_KEYS:
        for name in model.OTA_KEYS:
            values = np.array([sample[(name, key)]["g"] for sample in otas])
            found[(name, key)] = float(np.std(values, ddof=1) / np.mean(values))
        relative = []
        for node in model.NODE_KEYS:
            values = np.array([sample[(node, key)]["c_t"] for sample in node_values])
            relative.append(np.std(values, ddof=1) / np.mean(values))
        found[("c", key)] = float(np.mean(relative))
    return found, len(folders)


def spread_rows(sigma, key, generator):
    """Four rows (section 1 I and Q, section 2 I and Q) of relative errors, as glemira_model.sv reads them."""
    rows = []
    for section in (1, 2):
        for _ in ("i", "q"):
            names = [f"gm1_{section}", f"gm2_{section}", f"gq_{section}", f"gm4_{section}",
                     "gc_main", "gc_cancel", "gc_main", "gc_cancel", "c", "c"]
            rows.append([generator.normal(0, sigma[(name, key)]) for name in names])
    return rows


def mismatch_record(sources, stem, run_name):
    params, runs = sources.split(",")
    sigma, count = spreads(runs)
    generator = np.random.default_rng(MISMATCH_SEED)
    results = {key: [] for key in model.RANGE_KEYS}
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as work:
        work = Path(work)
        (work / "glemira_params.svh").write_text(Path(params).read_text())
        command = ["verilator", "--binary", "--timing", "-Wall", "--unroll-count", "1", f"-I{work}",
                   "-Mdir", str(work / "obj"), "--top-module", "glemira_model_tb", '-GSPREAD_FILE="spread.txt"',
                   *(str(ROOT / name) for name in IMPULSE_SOURCES)]
        subprocess.run(command, check=True, capture_output=True)
        for _ in range(MISMATCH_SAMPLES):
            for key in model.RANGE_KEYS:
                rows = spread_rows(sigma, key, generator)
                (work / "spread.txt").write_text("\n".join(" ".join(f"{value:.9e}" for value in row)
                                                           for row in rows) + "\n")
                subprocess.run([str(work / "obj" / "Vglemira_model_tb")], cwd=work, check=True, capture_output=True)
                results[key].append(min(model.image_rejection(work / "impulse.txt", key)))
    lines = [f"Glemira real-number model, image rejection under mismatch, from {run_name}.", "",
             f"Each of {MISMATCH_SAMPLES} samples (seed {MISMATCH_SEED}) draws every path's Gm1, Gm2, Gq, Gm4,"
             " both Gc parts", "and both node capacitances from a normal spread, whose sigma is that of the"
             f" model bench's", f"own block runs over {count} mismatch samples. The rejection is the worse of"
             " the I and Q", "outputs, |H(+f_IF)| over |H(-f_IF)|.", "",
             f"{'range':<6} " + " ".join(f"{name:>9}" for name in model.OTA_KEYS) + f" {'C_T':>7}",
             "sigma (%)"]
    for key in model.RANGE_KEYS:
        lines.append(f"{key.upper():<6} " + " ".join(f"{sigma[(name, key)] * 100:9.3f}" for name in model.OTA_KEYS)
                     + f" {sigma[('c', key)] * 100:7.3f}")
    lines += ["", f"{'range':<6} {'median (dB)':>12} {'10th pct (dB)':>14} {'worst (dB)':>11} {'worst of 30, median':>20}"]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for key in model.RANGE_KEYS:
        values = np.array(results[key])
        thirty = [float(np.min(values[start:start + 30])) for start in range(0, len(values) - 29, 10)]
        lines.append(f"{key.upper():<6} {np.median(values):12.1f} {np.percentile(values, 10):14.1f}"
                     f" {np.min(values):11.1f} {np.median(thirty):20.1f}")
        axes.hist(values, bins=20, alpha=0.6, label=f"range {key.upper()}")
    lines += ["", "The last column is the median over sliding sets of 30 of the worst in each set."]
    axes.set_xlabel("image rejection, worse output (dB)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.set_title("\n".join(textwrap.wrap(f"Model under mismatch, {run_name}", 80)), fontsize=7)
    figure.tight_layout()
    figure.savefig(f"{stem}.png")
    Path(f"{stem}.txt").write_text("\n".join(lines) + "\n")
    return lines


RECORDS = {"response": response_record, "twotone": twotone_record, "mismatch": mismatch_record}


def main(argv):
    if len(argv) != 5 or argv[1] not in RECORDS:
        print("usage: model_records.py response|twotone SOURCE STEM RUN_NAME", file=sys.stderr)
        return 2
    try:
        lines = RECORDS[argv[1]](argv[2], argv[3], argv[4])
    except (MeasurementError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
