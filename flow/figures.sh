#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# figures.sh  figures of the flow from its final reports
# ---------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "flow figures: $*" >&2
    exit 1
}

number='^-?[0-9]+(\.[0-9]+)?$'

# ---- Last count in a log
last_count() {
    local log=$1 pattern=$2 line
    line=$(grep -E "$pattern" "$log" | tail -n 1) || true
    [[ -n $line ]] || return 1
    grep -oE '[0-9]+' <<< "$line" | tail -n 1
}

# ---- Routing DRC
# The router writes an empty report for a clean route, so the report is held
# to the last count in its log: a cut-off file must not pass as clean.
drc_violations() {
    local report=$1 log=$2 count logged
    [[ -f $report ]] || fail "no DRC report $report"
    [[ -f $log ]] || fail "no detailed route log $log"
    count=$(awk '
        /^violation type: ./ { if (count && !boxed) bad = 1; count++; boxed = 0; next }
        /^\t/ && count       { if ($0 ~ /^\tbbox = /) boxed = 1; next }
                             { bad = 1 }
        END                  { if (bad || (count && !boxed)) exit 1; print count + 0 }' "$report") \
        || fail "garbled DRC report $report"
    logged=$(last_count "$log" '\[INFO DRT-0199\] +Number of violations = [0-9]+\.$') \
        || fail "no final violation count in $log"
    [[ $count -eq $logged ]] \
        || fail "$report lists $count violations, $log counts $logged"
    echo "$count"
}

# ---- Antennas
# The check after detailed routing, held to its count in the route log.
antenna_violations() {
    local report=$1 log=$2 count logged
    [[ -f $report ]] || fail "no antenna report $report"
    count=$(awk '
        /^Net: ./     { count++; next }
        /^ / || /^$/  { next }
                      { bad = 1 }
        END           { if (bad) exit 1; print count + 0 }' "$report") \
        || fail "garbled antenna report $report"
    logged=$(last_count "$log" '\[INFO ANT-0002\] Found [0-9]+ net violations\.$') \
        || fail "no antenna net count in $log"
    [[ $count -eq $logged ]] \
        || fail "$report lists $count nets, $log counts $logged"
    echo "$count"
}

# ---- Slew, capacitance and fanout
# The violators that the final report lists at the flow's corners.
electrical_violations() {
    local report=$1
    [[ -f $report ]] || fail "no final report $report"
    awk '
        /^finish report_check_types -max_slew -max_cap -max_fanout -violators$/ {
            found = 1; inside = 1; getline; next
        }
        !inside                                     { next }
        /^=+$/                                      { inside = 0; closed = 1; next }
        /\(VIOLATED\)$/                             { count++; next }
        /^max (slew|capacitance|fanout)$/ || /^$/   { next }
        /^Pin +Limit/ || /^-+$/                     { next }
                                                    { bad = 1 }
        END { if (!found || !closed || bad) exit 1; print count + 0 }' "$report" \
        || fail "no slew, capacitance and fanout section, or a garbled one, in $report"
}

# ---- Worst slacks of one corner
# Prints "setup hold" from a report of sta.tcl for the named corner.
corner_slacks() {
    local report=$1 corner=$2 setup hold
    [[ -f $report ]] || fail "no timing report $report"
    head -n 1 "$report" | grep -q "^corner $corner " \
        || fail "$report is not the $corner corner's timing report"
    [[ $(grep -c '^worst slack max ' "$report") -eq 1 ]] \
        || fail "$report has not one worst setup slack"
    [[ $(grep -c '^worst slack min ' "$report") -eq 1 ]] \
        || fail "$report has not one worst hold slack"
    setup=$(sed -n 's/^worst slack max //p' "$report")
    hold=$(sed -n 's/^worst slack min //p' "$report")
    [[ $setup =~ $number ]] || fail "setup slack '$setup' in $report is not a number"
    [[ $hold =~ $number ]] || fail "hold slack '$hold' in $report is not a number"
    echo "$setup $hold"
}

lesser() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

# ---- Figures
[[ $# -eq 6 ]] || fail "usage: figures.sh DRC_REPORT ROUTE_LOG ANTENNA_REPORT FINAL_REPORT SLOW_TIMING FAST_TIMING"
drc=$(drc_violations "$1" "$2")
antenna=$(antenna_violations "$3" "$2")
electrical=$(electrical_violations "$4")
slow=$(corner_slacks "$5" slow)
fast=$(corner_slacks "$6" fast)
read -r slow_setup slow_hold <<< "$slow"
read -r fast_setup fast_hold <<< "$fast"

echo "routing DRC $drc, antenna nets $antenna, slew/capacitance/fanout $electrical"
echo "violations = $((drc + antenna + electrical))"
echo "setup_slack_slow_ns = $slow_setup"
echo "setup_slack_fast_ns = $fast_setup"
echo "hold_slack_slow_ns = $slow_hold"
echo "hold_slack_fast_ns = $fast_hold"
echo "setup_slack_ns = $(lesser "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(lesser "$slow_hold" "$fast_hold")"
