#!/usr/bin/env python3
# =============================================================================
# response_plot.py: plot the I+jQ response of one ac run
# =============================================================================
"""Plots the I output's gain for positive- and negative-frequency quadrature
inputs against signed frequency, from the tables of one ac bench run.

    python3 scripts/response_plot.py RUN_FOLDER RANGE OUTPUT.png TITLE
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from glemira import response  # noqa: E402
from glemira.data import MeasurementError, column, read_table  # noqa: E402


def main(argv):
    if len(argv) != 5 or argv[2].lower() not in ("a", "b"):
        print("usage: response_plot.py RUN_FOLDER A|B OUTPUT.png TITLE", file=sys.stderr)
        return 2
    folder, key, output, title = Path(argv[1]), argv[2].lower(), Path(argv[3]), argv[4]
    try:
        tables = [read_table(folder / f"ac_{key}_{side}.txt", complex_data=True) for side in ("pos", "neg")]
        wanted, image = (column(table, "hi", folder) for table in tables)
        freq, freq_image = (column(table, "frequency", folder) for table in tables)
        signed, values = response.signed(freq, wanted, image, freq_image)
    except MeasurementError as error:
        print(f"response_plot: {error}", file=sys.stderr)
        return 1
    signed = signed / 1e6
    gain = response.decibels(values)

    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    axes.plot(signed, gain, color="tab:blue", linewidth=1.2)
    axes.set_xlim(-8, 8)
    axes.set_ylim(max(-100, gain.min() - 5), 5)
    axes.set_xlabel("frequency (MHz), negative for a negative-frequency input")
    axes.set_ylabel("I output gain (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
