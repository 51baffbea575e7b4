#!/usr/bin/env bash
# ============================================================================
# ctrl_delay.sh  Synthesize the controller and time CLK to enable
# ============================================================================
# usage: scripts/ctrl_delay.sh WORK_DIR   (from the project's root, in a command bench)
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
python=${PYTHON:-python3}

# Yosys synthesis exactly as the flow runs it
export RAWHIDE_ROOT=$root
rm -rf "$work/flow"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/rawhide_ctrl/config.mk" \
        WORK_HOME="$work/flow" NUM_CORES=1 synth > "$work/synth.log" 2>&1; then
    tail -n 40 "$work/synth.log" >&2
    echo "ctrl_delay: synthesis failed, see $work/synth.log" >&2
    exit 1
fi

"$python" "$root/scripts/ctrl_delay.py" "$work/flow/results/ihp-sg13g2/rawhide_ctrl/base/1_2_yosys.v" \
    --work "$work" > "$work/figures.txt"
cat "$work/figures.txt"

# The macro benches add the table's read start to every access; a run above it means the table is stale
"$python" "$root/scripts/controller_table.py" --shortfall < "$work/figures.txt"
