# =============================================================================
# datasheet.py: doc/datasheet.rst from the last sign-off runs
# =============================================================================
"""python3 -m glemira.datasheet [--root DIR] [--output doc/datasheet.rst]"""

import argparse
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from . import curves, sheet
from .data import MeasurementError
from .sheet import DatasheetError

FILTER = ("glemira", "signoff/glemira.toml")
PAIR = ("glemira_integrator", "signoff/glemira_integrator.toml")
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet.rst"
AREA_TOLERANCE = 1e-3
TREE = {"no": "clean", "yes": "uncommitted changes", "unknown": "not recorded"}
STRETCH_REASON = "stretch row, printed only and gating nothing"
NO_REASON = "no row in signoff/pending"

MARKS = [
    (sheet.EXTRACTED, "The testbench's deck held the extracted glemira_integrator (the drawn pair with its "
                      "wiring capacitance) wherever the pair is placed, and every other cell as a schematic "
                      "with estimated wire loads."),
    (sheet.SCHEMATIC, "The deck holds no integrator pair, and every cell in it is a schematic with estimated "
                      "wire loads."),
    (sheet.MODEL, "The figure comes from the real-number model or from a testbench around it."),
    (sheet.ROUTED, "The figure comes from the routed glemira_ctrl."),
    (sheet.NOT_BUILT, "The testbench of the row is not built yet, so the row has no figure."),
    (sheet.NOT_RUN, "The testbench is configured but left no run, so the row has no figure."),
]

DESIGN = """\
Glemira is a complex (polyphase) Gm-C channel-select filter for the low-IF
receiver of a 2.4 GHz short-range radio, designed on SKY130 at transistor
level. It realises a fourth-order Butterworth low-pass prototype shifted to the
IF as two cascaded complex biquads, and passes the wanted channel at +f_IF while
it rejects the image at -f_IF. Every integrator node is a floating MIM
capacitor behind an NMOS-input folded-cascode stage, fed by PMOS-input
transconductors with resistive source degeneration. The range pin (range_b)
turns on a second slice of every transconductor and cascode branch, which
doubles every transconductance and with it the centre frequency and the
passband.

The two ranges are given in the next table.
"""

RANGES = [
    ["Range", "Centre", "-3 dB passband", "Prototype pole", "Channel"],
    ["A", "2 MHz", "1.5 to 2.5 MHz", "0.5 MHz", "1 Mb/s"],
    ["B", "4 MHz", "3 to 5 MHz", "1 MHz", "2 Mb/s"],
]

DIAGRAM = """\
The block diagram shows the cells of the filter and the signals between them.

::

                 glemira
     in_i ──►┌────────────────────┐ mid ┌────────────────────┐──► out_i
     in_q ──►│ glemira_biquad     │────►│ glemira_biquad     │──► out_q
             │ section 1, Q 0.541 │     │ section 2, Q 1.307 │
             └────────────────────┘     └────────────────────┘
      iref ──►┌──────────────┐  bias lines to every cell
   range_b ──►│ glemira_bias │──► vcm (pin and every CMFB)
              └──────────────┘

     glemira_biquad      two glemira_integrator pairs, Gm1, Gm2, Gq and
                         Gm4 of the I and Q paths, padding MIM
     glemira_integrator  I and Q nodes, each with glemira_cascode,
                         glemira_cmfb, a Gc glemira_ota and MIM capacitors
     glemira_ctrl        range_req synchroniser and settle timer, which
                         drives range_b
"""

FILTER_PINS = [
    ["Pin", "Direction", "Description"],
    ["vdd, vss", "supply", "1.62 to 1.98 V, ground"],
    ["in_i_p, in_i_n, in_q_p, in_q_n", "input", "differential I and Q inputs at the vcm common mode"],
    ["out_i_p, out_i_n, out_q_p, out_q_n", "output", "last integrator nodes, capacitive load only"],
    ["iref", "input", "10 uA reference current into the pin"],
    ["range_b", "input", "0 selects range A, 1 selects range B, CMOS levels, open is range A"],
    ["vcm", "output", "common-mode reference (0.30 of vdd), high impedance"],
]

CTRL_PINS = [
    ["Pin", "Direction", "Description"],
    ["clk", "input", "32 MHz receiver clock"],
    ["rst_n", "input", "asynchronous reset, active low, released synchronously"],
    ["range_req", "input", "requested range, asynchronous to clk"],
    ["range_b", "output", "registered range select to glemira"],
    ["ready", "output", "high once range_b has been stable for 1280 cycles (40 us)"],
]

CONDITIONS = [
    ["Parameter", "Min", "Typ", "Max", "Unit"],
    ["Supply voltage (vdd)", "1.62", "1.8", "1.98", "V"],
    ["Temperature", "-40", "27", "85", "C"],
    ["Reference current into iref", "", "10", "", "uA"],
    ["Source resistance of each input", "", "2", "", "kOhm"],
    ["Load capacitance of each output", "0.5", "0.5", "0.5", "pF"],
    ["Input common mode", "", "vcm", "", ""],
    ["clk frequency of glemira_ctrl", "", "32", "", "MHz"],
]


# ------------------------------------------------------------------ text helpers
def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def literal(text):
    return f"``{text}``"


def number(value):
    return "0" if value == 0 else f"{value:.5g}"


def title(text, rule, over=False):
    line = rule * len(text)
    return (f"{line}\n" if over else "") + f"{text}\n{line}\n"


def grid(rows, wrap=None):
    """A reStructuredText grid table, the first row its header; wrap maps a column to its width."""
    wrap = wrap or {}
    columns = len(rows[0])
    if any(len(row) != columns for row in rows):
        raise DatasheetError("a table row has the wrong number of cells")
    split = [[textwrap.wrap(str(cell), wrap[index], break_long_words=False, break_on_hyphens=False) or [""]
              if index in wrap else [str(cell)] for index, cell in enumerate(row)] for row in rows]
    widths = [max(len(line) for row in split for line in row[index]) for index in range(columns)]

    def rule(char):
        return "+" + "+".join(char * (width + 2) for width in widths) + "+"

    out = [rule("-")]
    for index, row in enumerate(split):
        for depth in range(max(len(cell) for cell in row)):
            cells = [(cell[depth] if depth < len(cell) else "").ljust(width) for cell, width in zip(row, widths)]
            out.append("| " + " | ".join(cells) + " |")
        out.append(rule("=" if index == 0 else "-"))
    return "\n".join(out) + "\n"


def paragraph(text, indent=""):
    return textwrap.fill(text, 79, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False) + "\n"


def section(parts):
    """Join the parts of a section, filling each one-line paragraph to 79 columns."""
    filled = []
    for part in parts:
        if part.count("\n") == 1 and part.endswith("\n") and not part.startswith(("+", "..")):
            part = paragraph(part.strip())
        filled.append(part)
    return "\n".join(filled)


def figure(path, caption):
    return f".. figure:: {path}\n\n" + paragraph(caption, "   ")


# ------------------------------------------------------------------ rows
def limit(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"at least {number(row.low)}"
    if row.high is not None:
        return f"at most {number(row.high)}"
    raise DatasheetError(f"{row.name} has no limit")


def corner_cells(row, corners):
    """Text of each corner column: a value, a mismatch run's worst or a statistic."""
    cells, samples, statistics = {corner: [] for corner in corners}, {}, {}
    for where, value, _ in row.values:
        sample, statistic = sheet.SAMPLE.match(where), sheet.STATISTIC.match(where)
        condition = sheet.CONDITION.match(where)
        if where in cells:
            cells[where].append(number(value))
        elif condition and condition.group(1) in cells:
            cells[condition.group(1)].append(f"{number(value)} at {condition.group(2).replace(' ', ', ')}")
        elif sample:
            samples.setdefault(sample.group(1), []).append(value)
        elif statistic:
            statistics.setdefault(statistic.groups(), []).append(value)
        else:
            raise DatasheetError(f"{row.name}: unknown place {where!r}")
    for corner, values in samples.items():
        if corner not in cells:
            raise DatasheetError(f"{row.name}: samples at {corner}, which is no corner")
        if row.line.get("Where", "").startswith(f"{corner} sample "):
            cells[corner].append(f"{number(float(row.line['Worst']))} worst of {len(values)} samples")
        else:
            cells[corner].append(f"{number(min(values))} to {number(max(values))}, {len(values)} samples")
    for (corner, kind, count), values in statistics.items():
        if corner not in cells:
            raise DatasheetError(f"{row.name}: a statistic at {corner}, which is no corner")
        if kind == "3sigma" and len(values) == 2:
            cells[corner].append(f"{number(min(values))} to {number(max(values))} "
                                 f"(mean -/+ 3 sigma, {count} samples)")
        else:
            cells[corner] += [f"{number(value)} ({kind} of {count} samples)" for value in values]
    if row.result == "not measured":
        cells[corners[0]] = [sheet.NOT_BUILT if row.mark == sheet.NOT_BUILT else "not measured"]
    return ["; ".join(cells[corner]) for corner in corners]


def state(row):
    if row.result == "not measured":
        return "open"
    if row.stretch:
        return f"{row.result} (stretch)"
    if row.item and row.item.get("status") != "pass" and row.result == "met":
        return "met, open"
    return row.result


def parameter(run, row):
    if row.about:
        return row.about
    for other in run.rows:
        if other.figure == row.figure and other.about and other is not row:
            return f"{other.about} (stretch)" if row.stretch else other.about
    return row.name


def results_table(run, rows, label):
    header = ["Row", "Parameter", "Limit", *run.corners, "Unit", "State", "Mark", "Run"]
    body = [[literal(row.name), escape(parameter(run, row)), limit(row), *corner_cells(row, run.corners),
             row.unit, state(row), row.mark, label] for row in rows]
    wrap = {1: 34, **{3 + index: 16 for index in range(len(run.corners))}, 6 + len(run.corners): 10}
    return grid([header, *body], wrap)


def reason(pending, run, row, used):
    found = sheet.pending_reason(pending, f"{run.name}:spec:{row.name}")
    if found:
        used.add(found[0])
        return found[1]
    return STRETCH_REASON if row.stretch else NO_REASON


# ------------------------------------------------------------------ the document
class Datasheet:
    def __init__(self, root, output):
        self.root = Path(root)
        self.output = self.root / output
        self.folder = self.output.parent
        self.filter = sheet.load_run(self.root, *FILTER)
        self.pair = sheet.load_run(self.root, *PAIR)
        self.runs = [(self.filter, "R1"), (self.pair, "R2")]
        self.pending = sheet.read_pending(self.root / PENDING)
        self.pictures = []

    def run_name(self, run):
        changes = " with uncommitted changes" if run.revision["dirty"] == "yes" else ""
        return f"{literal(run.command)} at {run.short}{changes}"

    def picture(self, stem, run):
        return f"sheet_{stem}_{run.tag}.png"

    def plot(self, stem, run, draw):
        name = self.picture(stem, run)
        try:
            draw(self.folder / name, f"{run.command} at {run.short}")
        except MeasurementError as error:
            raise DatasheetError(f"plot {name}: {error}") from None
        self.pictures.append(name)
        return name

    def draw_layout(self, source, output):
        """Draw the run's GDS with KLayout's Python, which only $PYTHON_EXE has."""
        python = os.environ.get("PYTHON_EXE")
        command = [python or "$PYTHON_EXE", str(self.root / "scripts" / "layout_plot.py"), str(source), str(output)]
        if not python:
            raise DatasheetError(f"{output} is missing and PYTHON_EXE is not set to draw it: {' '.join(command)}")
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not output.is_file():
            raise DatasheetError(f"{' '.join(command)} failed: {done.stderr.strip()[-300:]}")

    def samples(self):
        counts = {}
        for row in self.filter.rows:
            for where, _, _ in row.values:
                if sheet.SAMPLE.match(where):
                    counts[row.name] = counts.get(row.name, 0) + 1
        if not counts:
            raise DatasheetError(f"{self.filter.folder}: no mismatch samples")
        return max(counts.values())

    # -------------------------------------------------------------- sections
    def design(self):
        return section([title("1. Design", "="), DESIGN, grid(RANGES), DIAGRAM])

    def pins(self):
        ctrl_built = "ctrl" in self.filter.benches
        ctrl_text = ("The control logic glemira_ctrl has the pins below."
                     if ctrl_built else
                     "The control logic glemira_ctrl is not built yet. It will have the pins below, "
                     "as Glemira architecture, section 3 gives them.")
        corners = [["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and MIM"]]
        for setting in self.filter.settings:
            passives = setting.get("res", "typical")
            corners.append([setting["name"], setting["process"], number(setting["vdd"]), number(setting["temp"]),
                            passives if setting.get("cap", passives) == passives
                            else f"res {passives}, cap {setting['cap']}"])
        return section([
            title("2. Pins and operating conditions", "="),
            title("2.1 Filter", "-"),
            "The filter cell glemira has the pins below.\n",
            grid(FILTER_PINS),
            title("2.2 Control logic", "-"),
            ctrl_text + "\n",
            grid(CTRL_PINS),
            title("2.3 Operating conditions", "-"),
            "The filter is specified over the conditions below.\n",
            grid(CONDITIONS),
            "The rows hold for the load given. The output load is part of the last node's capacitance, so "
            "the centre frequency moves with it, and a load other than 0.5 pF was not run.\n",
            f"The testbenches run at the corners below, and the mismatch runs take {self.samples()} "
            "fixed-seed samples at tt.\n",
            grid(corners),
        ])

    def results(self):
        runs = [["Run", "Command", "Commit", "Tree", "Verdict"]]
        for run, label in self.runs:
            runs.append([label, literal(run.command), run.short, TREE[run.revision["dirty"]],
                         str(run.report["verdict"])])
        labels = sorted(self.filter.labels | self.pair.labels)
        said = ", ".join(f"'{escape(label)}'" for label in labels)
        tool = (f"The sign-off reports give every measured row as met or missed {said}, including rows whose "
                "decks held the extracted pair, so each mark here is read from the deck that the row's "
                "testbench ran.\n" if labels else "")
        own = [row for row in self.filter.rows if not row.locked]
        return section([
            title("3. Results", "="),
            "The figures of this section come from the runs in the next table, in which the commit names "
            "the tree that each run simulated.\n",
            grid(runs),
            "Each figure is marked with what its testbench simulated, as the next table explains.\n",
            grid([["Mark", "Meaning"], *MARKS], {1: 72}),
            tool,
            "A row that is open or not met is listed with its reason in section 6. Rows that the "
            "specification holds at tt alone show only the tt value.\n",
            title("3.1 Specification rows", "-"),
            "The rows of the specification are given below.\n",
            results_table(self.filter, [row for row in self.filter.rows if row.locked], "R1"),
            "fc_a_typ is met only for the slice B tail voltages that the operating point and a power-up leave. "
            "The slice B tails float in range A, and with every one of them at vss the "
            "range A centre at tt falls below the row's 1.9 MHz (floating_tail_b in section 6).\n",
            title("3.2 Design rows", "-"),
            "The rows that the design adds for its sizing, loops, headroom and range pin are given below.\n",
            results_table(self.filter, [row for row in own if not row.name.startswith("op_")], "R1"),
            "range_step measures range_settle and range_ready against a final value that is still moving. "
            "After a change to range A the response near the upper band edge still drifts when ready rises, "
            "because the slice B tails float (floating_tail_b in section 6).\n",
            title("3.3 Operating points", "-"),
            "Each testbench also reports its operating point, which is held by the rows below.\n",
            results_table(self.filter, [row for row in own if row.name.startswith("op_")], "R1"),
            title("3.4 Drawn pair", "-"),
            "The drawn integrator pair is also checked alone, biased by glemira_bias and loaded by the "
            "transconductors of its first-section position, with the rows below.\n",
            results_table(self.pair, self.pair.rows, "R2"),
        ])

    def curves(self):
        run, corners = self.filter, self.filter.corners
        folder = run.folder
        irr_rows = [row.name for row in run.rows if row.figure in ("ac.irr_a_db", "ac.irr_b_db") and not row.stretch]
        limits = sorted({row.low for row in run.rows if row.figure == "ac.irr_a_db"})
        values = sheet.read_values(folder / "spec" / "values.csv")
        pictures = [
            ("response", run, lambda path, text: curves.response_plot(folder, corners, path, text),
             "The I output's response to a quadrature input of either sign, in both ranges at every corner. "
             "Negative frequencies are the image side."),
            ("mismatch", run, lambda path, text: curves.mismatch_plot(values, irr_rows, limits, path, text),
             "Image rejection of each fixed-seed mismatch sample at tt, the worse of the I and Q outputs, "
             "against the specification's limit (solid) and its stretch row (dashed)."),
            ("im3", run, lambda path, text: curves.im3_plot(folder / "spec" / "im3" / "tt", path, text),
             "Spectrum of the I + jQ output in range A at tt with complex tones at 1.95 and 2.05 MHz, "
             "50 mV peak differential each, relative to the weaker tone."),
            ("noise", run, lambda path, text: curves.noise_plot(folder, corners, path, text),
             "Output noise density of the I output divided by the passband gain in range A. "
             "The shaded band is the one that the noise row integrates."),
            ("pair_loop", self.pair, lambda path, text: curves.pair_plot(self.pair.folder, corners, path, text),
             "Common-mode loop gain of the drawn pair's I node, alone, in both ranges at every corner."),
        ]
        parts = [title("4. Curves", "="),
                 "The curves below are drawn from the tables that the testbenches of the runs wrote. "
                 "Each caption names its run.\n"]
        for index, (stem, owner, draw, caption) in enumerate(pictures, 1):
            name = self.plot(stem, owner, draw)
            parts.append(figure(name, f"Figure {index}. {caption} From {self.run_name(owner)}."))
        return section(parts)

    def layout(self):
        run = self.pair
        if len(run.cells) != 1:
            raise DatasheetError(f"{run.config}: {len(run.cells)} drawn cells, not one")
        cell = run.cells[0]
        width, height = sheet.gds_size(run.folder / "cells" / cell / "flat.gds")
        area = run.report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"{run.folder}/report.json: no figure {cell}.area_um2")
        if abs(width * height - area) > AREA_TOLERANCE * area:
            raise DatasheetError(f"{cell}: {width:.1f} x {height:.1f} um does not give the report's {area:.0f} um2")
        checks = [["Check", "Result", "Report"]]
        for check in ("drc", "lvs", "pex"):
            entry = run.report["checks"].get(check)
            if not entry:
                raise DatasheetError(f"{run.folder}/report.json: no {check} check")
            for item in entry.get("items", []):
                if item.get("name") == cell:
                    checks.append([check.upper(), item["status"], escape(item.get("text", ""))])
        if len(checks) != 4:
            raise DatasheetError(f"{run.folder}/report.json: DRC, LVS or extraction of {cell} is missing")
        plot = f"layout_{cell}_{run.tag}.png"
        if not (self.folder / plot).is_file():
            self.draw_layout(run.folder / "cells" / cell / "flat.gds", self.folder / plot)
        return section([
            title("5. Layout", "="),
            f"The drawn core is {cell}, the first section's complex integrator pair, drawn in Magic. "
            "Its extracted netlist (capacitance only) is placed in all four integrator positions of the "
            "filter. The other cells are not drawn yet.\n",
            f"The pair measures {width:.1f} x {height:.1f} um ({area:,.0f} um2) and is checked as in the "
            "next table.\n",
            grid([checks[0], *checks[1:]], {2: 60}),
            figure(plot, f"Figure 6. {cell} from {self.run_name(run)}."),
        ])

    def open_items(self):
        used, rows = set(), [["Row", "Run", "State", "Reason"]]
        for run, label in self.runs:
            for row in run.rows:
                if row.result != "met" or (row.item and row.item.get("status") != "pass"):
                    rows.append([literal(row.name), label, state(row), escape(reason(self.pending, run, row, used))])
        others = [["Item", "Reason"]] + [[literal(key), escape(text)] for key, text in self.pending if key not in used]
        verdicts, failures = [], [["Run", "Check", "Item", "Report"]]
        for run, label in self.runs:
            names = {row.name for row in run.rows}
            verdicts.append(f"{self.run_name(run)} ended with the verdict {run.report['verdict']}.")
            for check, entry in run.report["checks"].items():
                for item in entry.get("items", []):
                    name = item.get("name", "")
                    if item.get("status") == "fail" and name not in names and name.split("/")[0] not in names:
                        failures.append([label, check, literal(name), escape(item.get("text", ""))])
        parts = [title("6. Open items", "="),
                 "Every row below is open, not met or not built. Its reason is the one that signoff/pending "
                 "gives.\n",
                 grid(rows, {3: 70})]
        if len(others) > 1:
            parts += ["The pending list also holds the items below, which no row of the runs carries.\n",
                      grid(others, {1: 80})]
        parts.append(" ".join(verdicts) + "\n")
        if len(failures) > 1:
            parts += ["Besides the rows, the runs failed the items below.\n", grid(failures, {3: 60})]
        return section(parts)

    def render(self):
        runs = " and ".join(f"{run.command} at {run.short}" for run, _ in self.runs)
        head = paragraph(f"Generated by glemira/datasheet.py (make datasheet) from the reports of {runs}, "
                         f"their revision files in build/runs and {PENDING}. Do not edit it by hand.", ".. ")
        body = [title("Glemira datasheet", "=", over=True), self.design(), self.pins(), self.results(),
                self.curves(), self.layout(), self.open_items()]
        return head + "\n" + "\n".join(body)

    def write(self):
        text = self.render()
        for stale in self.folder.glob("sheet_*.png"):
            if stale.name not in self.pictures:
                stale.unlink()
        self.output.write_text(text)
        return self.output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glemira.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        path = Datasheet(args.root, args.output).write()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
