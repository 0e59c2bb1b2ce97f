#!/usr/bin/env bash
# =============================================================================
# run.sh: glemira_ctrl through the stock OpenROAD flow on sky130hd
# =============================================================================
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build}/flow
python=${PYTHON:-python3}

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME holds no flow" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# ---------------------------------------------------------------- flow
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" GLEMIRA_ROOT="$root" \
  finish > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; echo "flow: the OpenROAD flow stopped" >&2; exit 1; }

# ---------------------------------------------------------------- figures
"$python" -m glemira.flow_reports "$work"
