# =============================================================================
# model_bench.py: the model command bench at one corner
# =============================================================================
"""Run by the sign-off command in the project's root, at one corner:

    python3 -m glemira.model_bench FOLDER

Any failed simulation, build or measurement ends it with a non-zero status.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, model, model_decks
from .data import MeasurementError, figure

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SWEEP = np.linspace(5e3, 8e6, 1600)     # the ac testbench's ac lin 1600 5k 8meg
NGSPICE_ERRORS = ("error", "fatal", "singular matrix", "timestep too small", "no convergence")
MODEL_SOURCES = ("model/glemira_model_tb.sv", "model/glemira_model.sv")
VERILATOR_STEPS = 1                     # loop unrolling; the 48-state loops stay loops
PAIR_EXTRACTED = "glemira_integrator, extracted by the project"


def ngspice(deck):
    """Run one deck in its own folder; its log is run.log there."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {status} (see {folder / 'run.log'})")
    for line in text.lower().splitlines():
        if any(word in line for word in NGSPICE_ERRORS) and "warning" not in line:
            raise MeasurementError(f"{deck.name}: {line.strip()}")


def verilator(folder, root):
    """Build and run the model's testbench in folder; return impulse.txt."""
    build = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-Wall", "--unroll-count", str(VERILATOR_STEPS),
               f"-I{folder}", "-Mdir", str(build), "--top-module", "glemira_model_tb",
               *(str(root / name) for name in MODEL_SOURCES)]
    with open(folder / "verilator.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"verilator exited with {status} (see {folder / 'verilator.log'})")

    # The include path must have given this run's parameters, not the committed ones.
    depends = (build / "Vglemira_model_tb__ver.d").read_text()
    if str(folder / "glemira_params.svh") not in depends:
        raise MeasurementError("the model was built without this run's glemira_params.svh")

    with open(folder / "model.log", "w") as log:
        status = subprocess.run([str(build / "Vglemira_model_tb")], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"the model's testbench exited with {status} (see {folder / 'model.log'})")
    return folder / "impulse.txt"


def pair_note(cells):
    text = Path(cells).read_text(errors="replace")
    return "pair: extracted" if PAIR_EXTRACTED in text[:2000] else "pair: schematic"


def run(folder, root, corner_header, cells, corner):
    """All steps of the bench; returns the lines to print."""
    decks, _ = model_decks.write(root, folder, corner_header, cells)
    for deck in decks.values():
        ngspice(deck)

    otas = model.transconductors(decks["transconductors"].parent)
    node_values = model.nodes(decks["nodes"].parent)
    rows = model.parameters(otas, node_values)
    command = f"glemira/model_bench.py in the model bench at {corner} (make model CORNER={corner})"
    (folder / "glemira_params.svh").write_text(model.parameter_file(rows, corner, command))

    impulse = verilator(folder, root)
    responses = model.impulse_responses(impulse, SWEEP)
    transistors = benches.ac_bench(decks["filter"].parent)

    figures = {}
    for key in model.RANGE_KEYS:
        centre = model.centre(SWEEP, *responses[key])
        measured = transistors[f"fc_{key}_mhz"] * 1e6
        figures[f"model_fc_{key}_mhz"] = centre / 1e6
        figures[f"fc_{key}_mhz"] = measured / 1e6
        figures[f"fc_err_{key}_pct"] = abs(centre / measured - 1) * 100
    figures["model_fc_ratio"] = figures["model_fc_b_mhz"] / figures["model_fc_a_mhz"]
    figures["fc_ratio"] = transistors["fc_ratio"]

    # Net Gc of the leaf at the pair's sizes against the drawn pair's own
    for key in model.RANGE_KEYS:
        leaf = otas[("gc_main", key)]["g"] - otas[("gc_cancel", key)]["g"]
        pair = np.mean([abs(node_values[(node, key)]["gc"]) for node in model.NODE_KEYS])
        figures[f"gc_leaf_{key}_us"] = leaf * 1e6
        figures[f"gc_pair_{key}_us"] = pair * 1e6

    # Every deck's operating points, each of which must have converged.
    fallbacks = 0.0
    for name, deck in decks.items():
        fallbacks += benches.fallbacks(deck.parent)["op_fallbacks"]
    figures["op_fallbacks"] = fallbacks
    for name in ("nodes", "filter"):
        points = benches.operating_point(decks[name].parent, model.RANGE_KEYS)
        for key in model.RANGE_KEYS:
            figures[f"op_cm_err_{name}_{key}_mv"] = points[f"op_cm_err_{key}_mv"]

    notes = [pair_note(cells)] + [f"parameter {line}" for line in model.table(rows)]
    return notes + [figure(name, value) for name, value in figures.items()]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m glemira.model_bench FOLDER", file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; the sign-off command runs this bench")
        lines = run(Path(argv[1]).resolve(), Path.cwd(), os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"])
    except (MeasurementError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
