#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# test_flow.sh  report reading of the flow script
# ---------------------------------------------------------------------------
cd "$(dirname "$0")/.." || exit 1
cases=tests/cases
passed=0
failed=0
failures=()
output=""
status=0

# ---- Reports of a clean run
drc=$cases/flow_drc_clean.rpt
route=$cases/flow_route_clean.log
antenna=$cases/flow_antenna_clean.rpt
finish=$cases/flow_finish_clean.rpt
slow=$cases/flow_timing_slow_a.rpt
fast=$cases/flow_timing_fast_a.rpt

# ---- Checks
# Each case names the reports that differ from the clean run's, as NAME=FILE.
read_reports() {
    local drc=$drc route=$route antenna=$antenna finish=$finish slow=$slow fast=$fast
    local setting
    for setting in "$@"; do
        local "$setting"
    done
    output=$(bash flow/figures.sh "$drc" "$route" "$antenna" "$finish" "$slow" "$fast" 2>&1)
    status=$?
}

result() {
    local name=$1 why=$2
    if [[ -z $why ]]; then
        passed=$((passed + 1))
        echo "ok   $name"
    else
        failed=$((failed + 1))
        failures+=("$name")
        echo "FAIL $name: $why"
    fi
}

# Passes when the reader succeeds and prints every expected line.
expect_figures() {
    local name=$1 expected=$2 line why=""
    shift 2
    read_reports "$@"
    [[ $status -eq 0 ]] || why="exit $status: $output"
    while IFS= read -r line; do
        [[ -z $why ]] && ! grep -qxF "$line" <<< "$output" && why="no line '$line' in: $output"
    done <<< "$expected"
    result "$name" "$why"
}

# Passes when the reader fails with a message and prints no figure.
expect_failure() {
    local name=$1 why=""
    shift
    read_reports "$@"
    if [[ $status -eq 0 ]]; then
        why="accepted: $output"
    elif grep -qE '^[a-z_]+ = ' <<< "$output"; then
        why="printed a figure: $output"
    elif [[ -z $output ]]; then
        why="failed without a message"
    fi
    result "$name" "$why"
}

# ---- Known answers
expect_figures clean_run "violations = 0
setup_slack_ns = 0.2404
hold_slack_ns = 0.0367
setup_slack_slow_ns = 0.2404
hold_slack_fast_ns = 0.0367"

expect_figures routing_three_antenna_two "violations = 5" \
    drc=$cases/flow_drc_three.rpt route=$cases/flow_route_three.log \
    antenna=$cases/flow_antenna_two.rpt

expect_figures electrical_three "violations = 3" finish=$cases/flow_finish_three.rpt

expect_figures worst_setup_fast_hold_slow "setup_slack_ns = 0.4475
hold_slack_ns = -0.0150" \
    slow=$cases/flow_timing_slow_b.rpt fast=$cases/flow_timing_fast_b.rpt

expect_figures worst_setup_slow_hold_fast "setup_slack_ns = 0.2404
hold_slack_ns = 0.1210" \
    slow=$cases/flow_timing_slow_a.rpt fast=$cases/flow_timing_fast_b.rpt

# ---- Reports that must fail
expect_failure drc_garbled drc=$cases/flow_drc_garbled.rpt route=$cases/flow_route_three.log
expect_failure drc_missing drc=$cases/flow_drc_missing.rpt
expect_failure drc_empty_against_log route=$cases/flow_route_three.log
expect_failure drc_against_clean_log drc=$cases/flow_drc_three.rpt
expect_failure route_log_missing route=$cases/flow_route_missing.log
expect_failure route_log_without_counts route=$cases/flow_drc_three.rpt
expect_failure antenna_garbled antenna=$cases/flow_antenna_garbled.rpt
expect_failure antenna_missing antenna=$cases/flow_antenna_missing.rpt
expect_failure antenna_against_log antenna=$cases/flow_antenna_two.rpt
expect_failure finish_garbled finish=$cases/flow_finish_garbled.rpt
expect_failure finish_missing finish=$cases/flow_finish_missing.rpt
expect_failure finish_without_section finish=$cases/flow_timing_slow_a.rpt
expect_failure timing_garbled slow=$cases/flow_timing_garbled.rpt
expect_failure timing_unconstrained slow=$cases/flow_timing_unconstrained.rpt
expect_failure timing_missing fast=$cases/flow_timing_missing.rpt
expect_failure timing_corners_swapped slow=$cases/flow_timing_fast_a.rpt fast=$cases/flow_timing_slow_a.rpt
expect_failure timing_empty slow=$cases/flow_drc_clean.rpt

# ---- Summary
for name in "${failures[@]}"; do
    echo "FAILED $name"
done
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
