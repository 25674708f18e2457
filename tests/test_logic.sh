#!/bin/sh
# Logic test of mostrim_cal (RTL, decode table, Tcl search): sh tests/test_logic.sh
# Needs tclsh, iverilog, vvp, yosys and timeout on PATH; builds into build/logic/.
cd "$(dirname "$0")/.." || { echo "FAILED setup"; echo "0 passed, 1 failed"; exit 1; }
if ! command -v tclsh >/dev/null 2>&1; then
    echo "FAIL tclsh: not found"
    echo "FAILED tclsh"
    echo "0 passed, 1 failed"
    exit 1
fi
exec tclsh tests/logic/test_logic.tcl
