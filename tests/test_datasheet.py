# =============================================================================
# test_datasheet.py: report reading, marks and curves of the datasheet
# =============================================================================

import hashlib
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from conftest import write_table
from glemira import curves, datasheet, sheet
from glemira.data import MeasurementError
from glemira.sheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def make_root(tmp_path, dirty="no"):
    root = tmp_path / "root"
    shutil.copytree(CASE / "signoff", root / "signoff")
    shutil.copytree(CASE / "run", root / "build" / "signoff" / "demo")
    write_revision(root, dirty=dirty)
    return root


def write_revision(root, dirty="no", commit=COMMIT, digest=None):
    report = root / "build" / "signoff" / "demo" / "report.json"
    digest = digest or hashlib.sha256(report.read_bytes()).hexdigest()
    folder = root / "build" / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "demo.revision").write_text(
        f"command = signoff run signoff/demo.toml\ncommit  = {commit}\ndirty   = {dirty}\nreport  = {digest}\n")


def load(root):
    return sheet.load_run(root, "demo", "signoff/demo.toml")


# ------------------------------------------------------------------ known answer
def test_rows_values_and_states(tmp_path):
    run = load(make_root(tmp_path))
    assert [row.name for row in run.rows] == ["fc_a", "irr_a", "irr_a_stretch", "model_fc_a", "gm_ratio"]
    assert run.corners == ["tt", "ss_cold"]
    assert run.tag == "0123456"
    assert run.labels == {"on the schematic"}

    fc = run.row("fc_a")
    assert datasheet.corner_cells(fc, run.corners) == ["1.93", "1.68"]
    assert datasheet.limit(fc) == "1.4 to 2.6"
    assert datasheet.state(fc) == "met"

    irr = run.row("irr_a")
    assert datasheet.corner_cells(irr, run.corners) == ["47 worst of 3 samples", ""]
    assert datasheet.limit(irr) == "at least 30"
    assert datasheet.state(run.row("irr_a_stretch")) == "met (stretch)"
    assert datasheet.parameter(run, run.row("irr_a_stretch")) == "range A image rejection (stretch)"

    model = run.row("model_fc_a")
    assert model.mark == sheet.NOT_BUILT
    assert datasheet.corner_cells(model, run.corners) == ["not built", ""]
    assert datasheet.state(model) == "open"

    ratio = run.row("gm_ratio")
    assert datasheet.corner_cells(ratio, run.corners) == ["1.9999", "2.0001"]
    assert not ratio.locked and fc.locked


def test_model_rows_once_the_model_is_built(tmp_path):
    root = make_root(tmp_path)
    config = root / "signoff" / "demo.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "model"\ncommand = "make model"\ncell = "glemira"\n')
    edit(root, "spec/table.md", "| at most 3 |  | % |  |  |  | not measured |",
         "| at most 3 | 1.2 | % | tt | 1.2 | 1.2 | met on the schematic |")
    edit(root, "spec/values.csv", "gm_ratio,tt", "model_fc_a,tt,1.2,%,schematic\ngm_ratio,tt")
    edit(root, "report.json", '"model_fc_a", "status": "fail"', '"model_fc_a", "status": "pass"')
    model = load(root).row("model_fc_a")
    assert model.mark == sheet.MODEL
    assert datasheet.corner_cells(model, ["tt", "ss_cold"]) == ["1.2", ""]
    assert datasheet.state(model) == "met"


def test_samples_away_from_the_worst_give_their_span_in_either_order(tmp_path):
    run = load(make_root(tmp_path))
    row = run.row("irr_a")
    row.line = dict(row.line, Where="ss_cold sample 2")
    for order in (row.values, row.values[::-1]):
        row.values = order
        assert datasheet.corner_cells(row, run.corners) == ["47 to 60.1, 3 samples", ""]


def test_three_sigma_bounds():
    row = sheet.Row("offset", "offset.vos_mv", "", "mV", None, 10, False, True,
                    values=[("tt, 3sigma of 30 samples", -8.5215, "mV"), ("tt, 3sigma of 30 samples", 7.044, "mV")])
    assert datasheet.corner_cells(row, ["tt"]) == ["-8.5215 to 7.044 (mean -/+ 3 sigma, 30 samples)"]


def test_points_of_a_corner_keep_their_conditions_in_either_order():
    points = [("tt temp=85 vdd=1.62", -35.833, "dBc"), ("tt temp=85 vdd=1.98", -36.437, "dBc")]
    for order in (points, points[::-1]):
        row = sheet.Row("im3_hot", "im3.im3_a_dbc", "", "dBc", None, -35, False, False, values=list(order))
        cell = datasheet.corner_cells(row, ["tt", "ss_cold"])
        assert sorted(cell[0].split("; ")) == ["-35.833 at temp=85, vdd=1.62", "-36.437 at temp=85, vdd=1.98"]
        assert cell[1] == ""


def test_points_of_an_unknown_corner_or_garbled_place_fail():
    for where in ("ff_lowv temp=85 vdd=1.62", "tt temp85"):
        row = sheet.Row("im3_hot", "im3.im3_a_dbc", "", "dBc", None, -35, False, False, values=[(where, -35.8, "dBc")])
        with pytest.raises(DatasheetError):
            datasheet.corner_cells(row, ["tt"])


def test_results_table_and_open_reasons(tmp_path):
    root = make_root(tmp_path)
    run = load(root)
    table = datasheet.results_table(run, run.rows, "R1")
    line = next(line for line in table.splitlines() if "``fc_a``" in line)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["``fc_a``", "range A centre frequency", "1.4 to 2.6", "1.93", "1.68", "MHz", "met",
                     "extracted core", "R1"]
    pending = sheet.read_pending(root / "signoff" / "pending")
    used = set()
    assert datasheet.reason(pending, run, run.row("model_fc_a"), used) == "the model is not built yet"
    assert datasheet.reason(pending, run, run.row("gm_ratio"), used) == datasheet.NO_REASON
    assert used == {"demo:spec:model_*"}


def test_rst_escapes_and_tables():
    assert datasheet.escape("ctrl_* and flow_ rows") == r"ctrl\_\* and flow\_ rows"
    assert datasheet.grid([["a", "bb"], ["ccc", "d"]]) == (
        "+-----+----+\n| a   | bb |\n+=====+====+\n| ccc | d  |\n+-----+----+\n")


# ------------------------------------------------------------------ marks
PAIR_DECK = """* bench
.subckt glemira_biquad in out
xint1 in mid
+ glemira_integrator
.ends glemira_biquad
{top}
"""


def write_deck(folder, label, top="xsec in out glemira_biquad gq=1", defined=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(PAIR_DECK.format(top=top))
    cell = f"* {label}\n.subckt glemira_integrator a b\nCw1 a b 1f\n.ends glemira_integrator\n" if defined else ""
    (folder / "cells.spice").write_text("* The cells of bench ac\n" + cell)


def test_extracted_pair_reached_from_the_top(tmp_path):
    write_deck(tmp_path, "glemira_integrator, extracted by the project")
    assert sheet.deck_mark(tmp_path, ["glemira_integrator"]) == sheet.EXTRACTED


def test_schematic_pair_is_schematic(tmp_path):
    write_deck(tmp_path, "glemira_integrator")
    assert sheet.deck_mark(tmp_path, ["glemira_integrator"]) == sheet.SCHEMATIC


def test_pair_defined_but_not_reached_is_schematic(tmp_path):
    write_deck(tmp_path, "glemira_integrator, extracted by the project", top="xgc in out glemira_ota")
    assert sheet.deck_mark(tmp_path, ["glemira_integrator"]) == sheet.SCHEMATIC


def test_pair_reached_but_undefined_fails(tmp_path):
    write_deck(tmp_path, "", defined=False)
    with pytest.raises(DatasheetError, match="defined in no deck"):
        sheet.deck_mark(tmp_path, ["glemira_integrator"])


def test_runs_of_one_bench_that_differ_fail(tmp_path):
    write_deck(tmp_path / "spec" / "ac" / "tt", "glemira_integrator, extracted by the project")
    write_deck(tmp_path / "spec" / "ac" / "ff_hot", "glemira_integrator")
    with pytest.raises(DatasheetError, match="differ"):
        sheet.bench_mark(tmp_path, "ac", {"ac": {"deck": "benches/ac.sp"}}, ["glemira_integrator"])


def test_command_benches_and_missing_benches():
    assert sheet.bench_mark("nowhere", "model", {"model": {"command": "x"}}, []) == sheet.MODEL
    assert sheet.bench_mark("nowhere", "flow", {}, []) == sheet.NOT_BUILT
    with pytest.raises(DatasheetError, match="no mark"):
        sheet.bench_mark("nowhere", "trim", {"trim": {"command": "x"}}, [])


def test_deck_without_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        sheet.deck_mark(tmp_path, ["glemira_integrator"])


# ------------------------------------------------------------------ missing or garbled inputs
def test_missing_revision_fails(tmp_path):
    root = make_root(tmp_path)
    (root / "build" / "runs" / "demo.revision").unlink()
    with pytest.raises(DatasheetError, match="revision is missing"):
        load(root)


def test_report_from_another_run_fails(tmp_path):
    root = make_root(tmp_path)
    write_revision(root, digest="0" * 64)
    with pytest.raises(DatasheetError, match="not the report"):
        load(root)


@pytest.mark.parametrize("field, value", [("commit", "f780100"), ("dirty", "maybe")])
def test_garbled_revision_fails(tmp_path, field, value):
    root = make_root(tmp_path)
    write_revision(root, **{field: value})
    with pytest.raises(DatasheetError, match=field):
        load(root)


def edit(root, name, old, new):
    path = root / "build" / "signoff" / "demo" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    write_revision(root)


@pytest.mark.parametrize("name, old, new, message", [
    ("spec/table.md", "| Row |", "| Rows |", "header"),
    ("spec/table.md", "met on the schematic |", "passed |", "unknown status"),
    ("spec/table.md", "| range A centre frequency |", "| range A centre |", "is not fc_a"),
    ("spec/values.csv", "fc_a,tt,1.93", "fc_a,tt,1.9x3", "not a number"),
    ("spec/values.csv", "gm_ratio,tt,1.9999,,schematic", "gm_ratio,tt,1.9999", "fields"),
    ("report.json", '"spec": {', '"specs": {', "no spec check"),
    ("report.json", '"name": "gm_ratio"', '"name": "gm_ratios"', "no spec item gm_ratio"),
    ("report.json", '"verdict": "FAIL",', '"verdict": "FAIL"', "report.json"),
])
def test_garbled_input_fails(tmp_path, name, old, new, message):
    root = make_root(tmp_path)
    edit(root, name, old, new)
    with pytest.raises(DatasheetError, match=message):
        load(root)


def test_swapped_table_rows_fail(tmp_path):
    root = make_root(tmp_path)
    path = root / "build" / "signoff" / "demo" / "spec" / "table.md"
    lines = path.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="is not fc_a"):
        load(root)


def test_measured_row_without_values_fails(tmp_path):
    root = make_root(tmp_path)
    edit(root, "spec/values.csv", "fc_a,tt,1.93,MHz,schematic\nfc_a,ss_cold,1.68,MHz,schematic\n", "")
    with pytest.raises(DatasheetError, match="fc_a is met but has no values"):
        load(root)


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("demo:spec:fc_a\n")
    with pytest.raises(DatasheetError, match="no reason"):
        sheet.read_pending(path)


def test_fresh_clone_stops_with_a_clear_error(tmp_path, capsys):
    assert datasheet.main(["--root", str(tmp_path)]) == 1
    assert "build/signoff/glemira/report.json is missing" in capsys.readouterr().err


# ------------------------------------------------------------------ layout size
def gds_record(kind, kind_of_data, body):
    return struct.pack(">HBB", len(body) + 4, kind, kind_of_data) + body


def gds_real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def write_gds(path, width_nm, height_nm, truncate=False):
    points = [0, 0, width_nm, 0, width_nm, height_nm, 0, height_nm, 0, 0]
    data = (gds_record(0x00, 0x02, struct.pack(">h", 600))
            + gds_record(0x03, 0x05, gds_real8(1e-3) + gds_real8(1e-9))
            + gds_record(0x08, 0x00, b"")
            + gds_record(0x10, 0x03, struct.pack(">10i", *points))
            + gds_record(0x11, 0x00, b"")
            + gds_record(0x04, 0x00, b""))
    path.write_bytes(data[:-3] if truncate else data)


def test_gds_size(tmp_path):
    write_gds(tmp_path / "cell.gds", 393070, 1303635)
    width, height = sheet.gds_size(tmp_path / "cell.gds")
    assert width == pytest.approx(393.07, abs=1e-6)
    assert height == pytest.approx(1303.635, abs=1e-6)


def test_cut_gds_fails(tmp_path):
    write_gds(tmp_path / "cell.gds", 1000, 2000, truncate=True)
    with pytest.raises(DatasheetError, match="cut short"):
        sheet.gds_size(tmp_path / "cell.gds")


def test_broken_gds_record_fails(tmp_path):
    write_gds(tmp_path / "cell.gds", 1000, 2000)
    data = (tmp_path / "cell.gds").read_bytes()
    (tmp_path / "cell.gds").write_bytes(data[:40])
    with pytest.raises(DatasheetError, match="broken record"):
        sheet.gds_size(tmp_path / "cell.gds")


# ------------------------------------------------------------------ curves
def test_im3_spectrum_levels_and_sign(tmp_path):
    time = np.linspace(0, 30e-6, 60001)
    tones = [(1.95e6, 0.10), (2.05e6, 0.08), (1.85e6, 0.0008)]
    signal = sum(amplitude * np.exp(2j * np.pi * frequency * time) for frequency, amplitude in tones)
    write_table(tmp_path / "im3.txt", "time", time, {"vi": signal.real, "vq": signal.imag})
    freq, level = curves.im3_spectrum(tmp_path)

    def at(frequency):
        return level[np.argmin(np.abs(freq - frequency / 1e6))]

    assert at(2.05e6) == pytest.approx(0.0, abs=0.01)
    assert at(1.95e6) == pytest.approx(20 * np.log10(0.10 / 0.08), abs=0.01)
    assert at(1.85e6) == pytest.approx(-40.0, abs=0.05)
    assert at(-1.85e6) < -100


def test_im3_spectrum_without_data_fails(tmp_path):
    with pytest.raises(MeasurementError):
        curves.im3_spectrum(tmp_path)


def test_noise_density_over_gain(tmp_path):
    freq = np.linspace(1.0e6, 3.0e6, 201)
    band = 0.5 / np.sqrt(1 + ((freq - 2e6) / 0.5e6) ** 8)
    write_table(tmp_path / "noise_gain.txt", "frequency", freq, {"hi": band + 0j, "hq": -1j * band}, complex_data=True)
    write_table(tmp_path / "noise_a.txt", "frequency", freq, {"onoise_spectrum": np.full(201, 100e-9)})
    megahertz, density = curves.input_noise_density(tmp_path)
    assert megahertz[0] == pytest.approx(1.0)
    assert density == pytest.approx(np.full(201, 200.0), rel=1e-3)


def test_mismatch_series_in_sample_order():
    values = {"irr_a": [("tt sample 10", 41.0, "dB"), ("tt sample 2", 55.0, "dB"), ("tt", 60.0, "dB")]}
    assert curves.mismatch_series(values, "irr_a") == [(2, 55.0), (10, 41.0)]
    with pytest.raises(MeasurementError):
        curves.mismatch_series(values, "irr_b")
