#!/usr/bin/env bash
# =============================================================================
# ctrl.sh: glemira_ctrl testbench under Verilator and reset test in Icarus
# =============================================================================
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/ctrl}
model=${GLEMIRA_MODEL_DIR:-model}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for file in rtl/glemira_ctrl.sv "$model/glemira_model.sv" "$model/glemira_params.svh"; do
  [ -f "$file" ] || { echo "ctrl: $file is missing" >&2; exit 1; }
done
model=$(cd "$model" && pwd)

# ---------------------------------------------------------------- Verilator bench
rm -rf "$work/verilator"
verilator --binary --timing --no-sched-zero-delay -Wno-BLKSEQ -j 1 \
  --timescale 1ns/1fs --top-module glemira_ctrl_tb -I"$model" \
  "$root/rtl/glemira_ctrl.sv" "$model/glemira_model.sv" "$root/benches/glemira_ctrl_tb.sv" \
  --Mdir "$work/verilator" -o glemira_ctrl_tb > "$work/verilator.log" 2>&1 \
  || { tail -20 "$work/verilator.log" >&2; echo "ctrl: Verilator build failed" >&2; exit 1; }
"$work/verilator/glemira_ctrl_tb" > "$work/bench.log" 2>&1 \
  || { tail -20 "$work/bench.log" >&2; echo "ctrl: the Verilator bench stopped" >&2; exit 1; }
grep -q '^failures = [0-9]*$' "$work/bench.log" \
  || { tail -20 "$work/bench.log" >&2; echo "ctrl: the Verilator bench printed no failures" >&2; exit 1; }

# ---------------------------------------------------------------- Icarus reset test
iverilog -g2012 -o "$work/reset_tb.vvp" rtl/glemira_ctrl.sv benches/glemira_ctrl_reset_tb.sv \
  > "$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; echo "ctrl: Icarus build failed" >&2; exit 1; }
vvp -n "$work/reset_tb.vvp" > "$work/reset.log" 2>&1 \
  || { tail -20 "$work/reset.log" >&2; echo "ctrl: the reset test stopped" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9]*$' "$work/reset.log" \
  || { tail -20 "$work/reset.log" >&2; echo "ctrl: the reset test printed no count" >&2; exit 1; }

grep -E '^(FAIL|unknown at)' "$work/bench.log" "$work/reset.log" | head -20 >&2 || true
grep -E '^[a-z_]+ = [-0-9.e+]+$' "$work/bench.log" "$work/reset.log" --no-filename
