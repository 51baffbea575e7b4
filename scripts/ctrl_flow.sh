#!/usr/bin/env bash
# ============================================================================
# ctrl_flow.sh  Controller through the stock ORFS flow, then signoff timing
# ============================================================================
# usage: scripts/ctrl_flow.sh WORK_DIR [DESIGN]   (from the project's root)
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 WORK_DIR [DESIGN]" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
design=${2:-rawhide_ctrl}
config=$root/flow/$design/config.mk
if [ ! -f "$config" ]; then
    echo "ctrl_flow: no flow settings for $design ($config)" >&2
    exit 2
fi
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) echo "ctrl_flow: $work lies inside FLOW_HOME" >&2; exit 2 ;;
esac
mkdir -p "$work"
python=${PYTHON:-python3}

# Stock flow, synthesis to the final database, from an empty folder
export RAWHIDE_ROOT=$root
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "ctrl_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow run: $(( $(date +%s) - start )) s"

# Setup and hold with one corner loaded at a time
results=$work/results/ihp-sg13g2/$design/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    if ! CTRL_LIBERTY=${liberty[$corner]} CTRL_RESULTS=$results \
            openroad -no_init -exit "$root/flow/rawhide_ctrl/signoff_timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "ctrl_flow: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# Figures
logs=$work/logs/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
"$python" "$root/scripts/ctrl_flow_report.py" \
    --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
    --final-report "$logs/6_report.json" \
    --timing "slow=$work/timing_slow.log" "fast=$work/timing_fast.log"
