# =============================================================================
# test_scripts.py: the plot and mismatch-table scripts
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import butterworth_band, write_table

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.linspace(5e3, 8e6, 1600)


def write_run(folder, leak_i, leak_q):
    folder.mkdir(parents=True, exist_ok=True)
    for key, centre in (("a", 1.935e6), ("b", 3.87e6)):
        wanted = butterworth_band(FREQ, centre, centre / 4) + 0j
        write_table(folder / f"ac_{key}_pos.txt", "frequency", FREQ, {"hi": wanted, "hq": -1j * wanted}, complex_data=True)
        write_table(folder / f"ac_{key}_neg.txt", "frequency", FREQ,
                    {"hi": wanted * leak_i, "hq": 1j * wanted * leak_q}, complex_data=True)


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)


def test_plot_writes_a_png(tmp_path):
    write_run(tmp_path / "run", 1e-3, 1e-3)
    done = run(ROOT / "scripts" / "response_plot.py", tmp_path / "run", "A", tmp_path / "out.png", "test")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_data_fails(tmp_path):
    done = run(ROOT / "scripts" / "response_plot.py", tmp_path, "A", tmp_path / "out.png", "test")
    assert done.returncode != 0
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_table_takes_the_worst_sample(tmp_path, order):
    levels = [36.0, 31.5, 44.0][::order]
    for seed, level in enumerate(levels, 1):
        write_run(tmp_path / f"tt_sample_{seed}", 10 ** (-(level + 2) / 20), 10 ** (-level / 20))
    done = run(ROOT / "scripts" / "mismatch_table.py", tmp_path, "A")
    assert done.returncode == 0, done.stderr
    assert "worst of 3 samples, range A: 31.50 dB" in done.stdout


def test_mismatch_table_without_samples_fails(tmp_path):
    done = run(ROOT / "scripts" / "mismatch_table.py", tmp_path, "B")
    assert done.returncode != 0
