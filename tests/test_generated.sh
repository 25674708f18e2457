#!/bin/sh
# Generated files are committed beside their generators; each must equal what its
# generator writes now.
cd "$(dirname "$0")/.." || exit 1
pass=0; fail=0
check() {  # name, committed file, generator command
    if sh -c "$3" > build/tests/gen.tmp 2> build/tests/gen.err && cmp -s build/tests/gen.tmp "$2"; then
        echo "ok   $1"; pass=$((pass + 1))
    else
        echo "FAIL $1: $2 differs from what '$3' writes"; fail=$((fail + 1))
    fi
}
mkdir -p build/tests
check column_netlist cells/mostrim_column.spice "tclsh cells/gen_column.tcl"
check trim_schematic cells/mostrim_trim.sch "tclsh cells/gen_trim.tcl"
check decode_table rtl/mostrim_decode.mem "tclsh rtl/gen_decode.tcl -"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
