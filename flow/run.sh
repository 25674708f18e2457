#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  stock OpenROAD flow of mostrim_cal, sky130hd
# ---------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---- Folders
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
root=$(realpath "$(dirname "$0")/..")
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
flow_home=$(realpath -m "$FLOW_HOME")
case $work/ in
    "$flow_home"/*)   fail "the work folder $work lies in FLOW_HOME" ;;
    "$root"/build/*)  ;;
    "$root"/*)        fail "the work folder $work lies in the source tree outside build/" ;;
esac
# Start from an empty flow each time: its make does not see a changed
# configuration and would keep stale results.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# ---- Flow
# Run with TMPDIR=/tmp: Yosys's ABC hangs on a long TMPDIR. Stop at the final
# GDS: the flow's 'make lvs' fails as installed, as KLayout finds no value for
# a device of the kit's CDL.
export TMPDIR=/tmp
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}
setting() {
    flow -s "print-$1" | sed -n "s/^$1: //p"
}
start=$SECONDS
flow > flow.log 2>&1 || { tail -n 30 flow.log; fail "the flow failed; see $work/flow.log"; }
echo "flow: $((SECONDS - start)) s"

# ---- Timing, one corner at a time
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
[[ -d $results && -d $reports && -d $logs ]] || fail "the flow's result folders are unknown"
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    [[ -f $liberty ]] || fail "no Liberty file for the $corner corner"
    MOSTRIM_CORNER=$corner MOSTRIM_LIBERTY=$liberty MOSTRIM_RESULTS=$results \
    MOSTRIM_REPORT=$work/timing_$corner.rpt MOSTRIM_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "timing_$corner.log" 2>&1 \
        || { tail -n 20 "timing_$corner.log"; fail "timing at the $corner corner failed"; }
done

# ---- Figures
# violations: the detailed router's DRC report, the antenna check after
# detailed routing, and the slew, capacitance and fanout violators of the
# final report.
bash "$root/flow/figures.sh" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$reports/drt_antennas.log" "$reports/6_finish.rpt" \
    "$work/timing_slow.rpt" "$work/timing_fast.rpt"
