#!/usr/bin/env bash
# netlist_leaf.sh: SPICE netlist of one xschem leaf cell
#
# xschem writes a cell's parameters on its .subckt line only where the cell
# is instantiated, so the cell is netlisted through a one-instance wrapper and
# its .subckt block is cut out.
set -euo pipefail
cell=$1
out=$2
here=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir -p "${HOME:-$work}/.xschem" "$(dirname "$out")"
cat > "$work/wrap_$cell.sch" <<SCH
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=x1}
SCH

# xschem 3.4 exits with 10 after a clean batch netlist, so the log is judged instead.
status=0
xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile "$here/xschem/xschemrc" \
  -o "$work" -N "wrap_$cell.spice" "$work/wrap_$cell.sch" > "$work/xschem.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] && [ "$status" -ne 10 ] || grep -qiE 'error|not found|cannot' "$work/xschem.log"; then
  echo "netlist_leaf: xschem failed on $cell (exit $status)" >&2
  cat "$work/xschem.log" >&2
  exit 1
fi

awk -v cell="$cell" '
  tolower($1) == ".subckt" && $2 == cell { keep = 1 }
  keep { print }
  keep && tolower($1) == ".ends" { keep = 0; found = 1 }
  END { if (!found) exit 1 }
' "$work/wrap_$cell.spice" > "$out.tmp" || { echo "netlist_leaf: no .subckt $cell in the netlist" >&2; exit 1; }
{ echo "* $cell: netlisted by scripts/netlist_leaf.sh from xschem/$cell.sch"; cat "$out.tmp"; } > "$out"
rm -f "$out.tmp"
