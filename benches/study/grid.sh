#!/usr/bin/env bash
# ==========================================================================
# grid.sh  Access length, pass and mux widths at two corners
# ==========================================================================
# usage: grid.sh RUN_DIR   (from the project root; corner headers in $HEADERS)

set -euo pipefail
run=${1:?run folder}
headers=${HEADERS:-/work/study/headers}
corners=${CORNERS:-"tt ss_cold"}
lengths=${LENGTHS:-"0.15 0.25 0.35 0.5"}
passes=${PASSES:-"1 1.5 2 3 5"}
muxes=${MUXES:-"1 2 4 8"}
jobs=${JOBS:-2}

# fixed sizes and wire loads
fixed=".param wpg=0.42 lpu=1.0 wpd=0.64
.param wpch=0.42 weq=0.42 wpcd=0.6 weqd=0.42
.param cwbl=8f cwdl=3f cws=4f"

fingers() { awk -v w="$1" 'BEGIN { print (w < 2 ? 1 : (w < 12 ? 2 : 4)) }'; }

benches/study/leaves.sh "$run/lib"
: > "$run/list"
for c in $corners; do
    for l in $lengths; do
        d=$run/$c/cell_$l
        mkdir -p "$d"
        ln -sf "$headers/$c.spice" "$d/corner.spice"
        ln -sf "$run/lib/leaves.spice" "$d/leaves.spice"
        cp benches/study/cell.sp "$d/"
        printf '%s\n.param lpg=%s wmux=1 nmux=1 wpass=1 npass=1\n' "$fixed" "$l" > "$d/point.spice"
        echo "$d cell.sp" >> "$run/list"
        for p in $passes; do
            for m in $muxes; do
                d=$run/$c/L${l}_P${p}_M${m}
                grep -qs t30_ps "$d/read.log" && continue
                mkdir -p "$d"
                for f in leaves column kit; do ln -sf "$run/lib/$f.spice" "$d/$f.spice"; done
                ln -sf "$headers/$c.spice" "$d/corner.spice"
                cp benches/study/read.sp "$d/"
                printf '%s\n.param lpg=%s wpass=%s npass=%s wmux=%s nmux=%s\n' \
                    "$fixed" "$l" "$p" "$(fingers "$p")" "$m" "$(fingers "$m")" > "$d/point.spice"
                echo "$d read.sp" >> "$run/list"
            done
        done
    done
done

# at most $jobs ngspice processes, one thread each
xargs -P "$jobs" -L 1 sh -c 'cd "$0" && echo "set num_threads=1" > .spiceinit && ngspice -b "$1" > "${1%.sp}.log" 2>&1 || true' < "$run/list"

# table
{
    printf 'corner\tlpg\tpass\tmux\tt30_ps\tsae_delay_ps\tsplit_mv\tssb_mv\tssb_sae_mv\tc_sae_ff\tc_pch_ff\n'
    for c in $corners; do for l in $lengths; do for p in $passes; do for m in $muxes; do
        log=$run/$c/L${l}_P${p}_M${m}/read.log
        [ -f "$log" ] || continue
        printf '%s\t%s\t%s\t%s' "$c" "$l" "$p" "$m"
        for k in t30_ps sae_delay_ps split_mv ssb_mv ssb_sae_mv c_sae_ff c_pch_ff; do
            v=$(awk -v k="$k" '$1 == k && $2 == "=" { v = $3 } END { print (v == "" ? "fail" : v) }' "$log")
            printf '\t%s' "$v"
        done
        printf '\n'
    done; done; done; done
} > "$run/grid.tsv"
{
    printf 'corner\tlpg\ti_read_ua\tv_bump_mv\ttrip_mv\ti_pg_ua\ti_pd_ua\ti_pu_ua\twrite_ps\tdisturb_q_end_mv\twrite_q_end_mv\n'
    for c in $corners; do for l in $lengths; do
        log=$run/$c/cell_$l/cell.log
        printf '%s\t%s' "$c" "$l"
        for k in i_read_ua v_bump_mv trip_mv i_pg_ua i_pd_ua i_pu_ua write_ps disturb_q_end_mv write_q_end_mv; do
            v=$(awk -v k="$k" '$1 == k && $2 == "=" { v = $3 } END { print (v == "" ? "fail" : v) }' "$log")
            printf '\t%s' "$v"
        done
        printf '\n'
    done; done
} > "$run/cell.tsv"
