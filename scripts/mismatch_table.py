#!/usr/bin/env python3
# =============================================================================
# mismatch_table.py: image rejection of each mismatch sample
# =============================================================================
"""Prints each sample's image rejection of one range, and the worst, from
the ac runs of a `signoff sim ... --samples N` folder.

    python3 scripts/mismatch_table.py SPEC_FOLDER/ac A|B
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from glemira import benches  # noqa: E402
from glemira.data import MeasurementError  # noqa: E402


def main(argv):
    if len(argv) != 3 or argv[2].lower() not in ("a", "b"):
        print("usage: mismatch_table.py AC_RUNS_FOLDER A|B", file=sys.stderr)
        return 2
    key = argv[2].lower()
    runs = sorted((int(match[1]), folder) for folder in Path(argv[1]).iterdir()
                  if (match := re.search(r"sample_(\d+)$", folder.name)))
    if not runs:
        print(f"mismatch_table: no sample folders in {argv[1]}", file=sys.stderr)
        return 1
    worst = None
    print(f"{'sample':>6}  {'irr_i (dB)':>10}  {'irr_q (dB)':>10}  {'irr (dB)':>9}")
    for seed, folder in runs:
        try:
            figures = benches.ac(folder)
        except MeasurementError as error:
            print(f"mismatch_table: sample {seed}: {error}", file=sys.stderr)
            return 1
        value = figures[f"irr_{key}_db"]
        worst = value if worst is None else min(worst, value)
        print(f"{seed:>6}  {figures[f'irr_i_{key}_db']:>10.2f}  {figures[f'irr_q_{key}_db']:>10.2f}  {value:>9.2f}")
    print(f"worst of {len(runs)} samples, range {key.upper()}: {worst:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
