#!/bin/sh
# ---------------------------------------------------------------------------
# logic.sh  logic bench of mostrim_cal, reset test and model bench
# ---------------------------------------------------------------------------
set -eu
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

# ---- reset test
iverilog -g2012 -o "$out/tb_reset.vvp" \
    tests/logic/tb_reset.sv rtl/mostrim_cal.sv 2> "$out/iverilog.log" || { cat "$out/iverilog.log"; exit 1; }
timeout 60 vvp -n "$out/tb_reset.vvp" > "$out/vvp.log" 2>&1 || { cat "$out/vvp.log"; exit 1; }
# Rename the reset test's count of checks, so that checks = N is the model bench's alone.
sed 's/^checks = /reset_checks = /' "$out/vvp.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/vvp.log" || { echo "logic: no unknown_outputs line"; exit 1; }

# ---- bench around the model
timeout 120 tclsh model/logic_check.tcl "$out" > "$out/logic_check.log" 2>&1 || {
    cat "$out/logic_check.log"
    echo "logic: the bench around the model did not run to its end"
    exit 1
}
cat "$out/logic_check.log"
grep -q '^failures = [0-9][0-9]*$' "$out/logic_check.log" || { echo "logic: no failures line"; exit 1; }
