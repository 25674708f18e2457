#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  every test suite and their summed closing line
# ---------------------------------------------------------------------------
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/tests
total_p=0; total_f=0; bad=""
for suite in "sh tests/test_logic.sh" "tclsh tests/test_lib.tcl" "bash tests/test_netlist.sh" "tclsh tests/test_benches.tcl" "sh tests/test_generated.sh" "sh tests/test_spec_signoff.sh" "tclsh tests/test_seed.tcl" "tclsh tests/test_model.tcl" "bash tests/test_flow.sh"; do
    name=$(echo "$suite" | sed 's/.*tests\///; s/\..*//')
    echo "== $suite"
    $suite > build/tests/$name.log 2>&1; rc=$?
    cat build/tests/$name.log
    line=$(grep -E '^([A-Za-z_]+: )?[0-9]+ passed, [0-9]+ failed' build/tests/$name.log | tail -n 1)
    if [ -z "$line" ]; then
        total_f=$((total_f + 1)); bad="$bad $name(no-summary)"; continue
    fi
    p=$(echo "$line" | grep -oE '[0-9]+ passed' | grep -oE '[0-9]+')
    f=$(echo "$line" | grep -oE '[0-9]+ failed' | grep -oE '[0-9]+')
    total_p=$((total_p + p)); total_f=$((total_f + f))
    if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then total_f=$((total_f + 1)); bad="$bad $name(exit-$rc)"; fi
    [ "$f" -gt 0 ] && bad="$bad $name"
done
[ -n "$bad" ] && echo "failing suites:$bad"
echo "$total_p passed, $total_f failed"
[ "$total_f" -eq 0 ]
