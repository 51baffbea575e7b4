#!/bin/sh
# ============================================================================
# ctrl_bench.sh  Compile and run the controller testbench in Icarus
# ============================================================================
set -u

rtl=${CTRL_BENCH_RTL:-rtl/rawhide_ctrl.sv}
march=${CTRL_BENCH_MARCH:-rtl/rawhide_march.sv}
wrapper=${CTRL_BENCH_WRAPPER:-rtl/rawhide_ctrl_bist.sv}
model=${CTRL_BENCH_MODEL:-model/rawhide_model.sv}
params=${CTRL_BENCH_PARAMS:-model/rawhide_tt.params}
bench=${CTRL_BENCH_TB:-tb/rawhide_tb.sv}
out=${SIGNOFF_DIR:-build/ctrl_bench}

fail() {
    echo "ctrl_bench: $1" >&2
    exit 1
}

# Sources
mkdir -p "$out" || fail "cannot create $out"
for file in "$rtl" "$march" "$wrapper" "$model" "$params" "$bench"; do
    [ -f "$file" ] || fail "missing $file"
done

# Compile
if ! iverilog -g2012 -o "$out/rawhide_tb.vvp" "$march" "$wrapper" "$rtl" "$model" "$bench" > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    fail "Icarus failed to compile the bench"
fi

# Run
vvp -n "$out/rawhide_tb.vvp" +model_params="$params" > "$out/sim.log" 2>&1
status=$?
cat "$out/sim.log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

# Both figures, each exactly once
for figure in failures unknown_outputs; do
    count=$(grep -c -E "^$figure = [0-9]+\$" "$out/sim.log")
    [ "$count" -eq 1 ] || fail "'$figure = N' printed $count times"
done
