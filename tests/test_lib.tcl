# ---------------------------------------------------------------------------
# test_lib.tcl  tests of the extractor, solver and ngspice session
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/lib/check.tcl
source benches/lib/solver.tcl
source benches/lib/offset.tcl
source benches/lib/ngspice.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mostrim_test_lib.[pid]]
file mkdir $scratch

# Fixed-seed normal values by Box-Muller on Tcl's own generator.
proc gauss {n mean sigma seed} {
    expr {srand($seed)}
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2.0 * log($u1))}]
        lappend out [expr {$mean + $sigma * $r * cos(2 * acos(-1) * $u2)}]
        lappend out [expr {$mean + $sigma * $r * sin(2 * acos(-1) * $u2)}]
    }
    lrange $out 0 [expr {$n - 1}]
}

# The bound found another way: tcllib's erfc, a scan of the tail in steps of
# sigma/100 and linear interpolation of log(tail) across P.
proc scan_bound {mean sigma p} {
    package require math::special
    set r2 [expr {sqrt(2.0)}]
    set prev ""
    for {set i 0} {$i < 100000} {incr i} {
        set x [expr {abs($mean) + $i * $sigma / 100.0}]
        set t [expr {0.5 * [math::special::erfc [expr {($x - $mean) / $sigma / $r2}]]
                   + 0.5 * [math::special::erfc [expr {($x + $mean) / $sigma / $r2}]]}]
        if {$t < $p} {
            lassign $prev x0 t0
            set f [expr {(log($t0) - log($p)) / (log($t0) - log($t))}]
            return [expr {$x0 + $f * ($x - $x0)}]
        }
        set prev [list $x $t]
    }
    error "scan_bound: no crossing"
}

# ---------------------------------------------------------------- solver
# erfc against reference values to 16 digits (as the C library's erfc gives
# them); erfc(6.109/sqrt(2)) is the two-sided 1e-9 tail at 6.109 sigma.
check::case solver_erfc_reference {
    foreach {x ref} {
        -1 1.8427007929497149  0 1.0  0.5 0.47950012218695348  1 0.15729920705028513
        2 4.6777349810472658e-3  2.5 4.0695201744495894e-4  3 2.2090496998585441e-5
        4 1.5417257900280018e-8  5 1.5374597944280349e-12  6 2.1519736712498913e-17
        4.319715326268619 1.0025732834347274e-9  8 1.1224297172982928e-29
    } {
        check::near [::mostrim::solver::erfc $x] $ref [expr {1e-12 * $ref}] "erfc($x)"
    }
}
check::case solver_tail_at_6.109 {
    check::near [::mostrim::solver::tail 6.109 0 1] 1.00257e-9 1e-14 "P(|Z| > 6.109)"
    check::near [::mostrim::solver::tail 12.218 0 2] 1.00257e-9 1e-14 "P(|N(0,2)| > 12.218)"
}
check::case solver_bound_zero_mean {
    check::near [::mostrim::solver::bound 0 1] 6.1094102 1e-6 "bound(0,1)"
    foreach s {0.3 1 2.5 7} {
        set b [::mostrim::solver::bound 0 $s]
        check::near $b [expr {6.109 * $s}] [expr {0.01 * 6.109 * $s}] "bound(0,$s) vs 6.109 sigma"
    }
}
check::case solver_bound_shifted_mean {
    set scan [scan_bound 3.0 2.0 1e-9]
    foreach m {3 -3} {
        set b [::mostrim::solver::bound $m 2]
        check::near $b $scan 2e-3 "bound($m,2) vs scan"
        check::near $b 14.99561 1e-4 "bound($m,2)"
        check::that {$b <= 3 + 6.109 * 2} "bound($m,2) <= |mean| + 6.109 sigma"
        check::that {$b > 6.109 * 2} "bound($m,2) counts the mean"
    }
    set scan [scan_bound 0.5 1.0 1e-9]
    check::near [::mostrim::solver::bound 0.5 1] $scan 1e-3 "bound(0.5,1) vs scan (both tails count)"
}
check::case solver_bound_other_p {
    check::near [::mostrim::solver::bound 0 1 0.0455003] 2.0 1e-5 "bound at 2 sigma"
    check::near [::mostrim::solver::bound 1 1 1e-6] [scan_bound 1 1 1e-6] 1e-3 "bound(1,1,1e-6)"
}
check::case solver_bound_rejects {
    check::fails {::mostrim::solver::bound 0 0} "*sigma must be positive*"
    check::fails {::mostrim::solver::bound 0 -1} "*sigma must be positive*"
    check::fails {::mostrim::solver::bound 0 1 0} "*P must lie*"
    check::fails {::mostrim::solver::bound 0 1 1} "*P must lie*"
    check::fails {::mostrim::solver::bound x 1} "*not a number*"
    check::fails {::mostrim::solver::bound 0 nan} "*not a number*"
}
check::case solver_stats_known {
    foreach vs {{1 2 3 4 5} {5 4 3 2 1}} {
        set s [::mostrim::solver::stats $vs]
        check::near [dict get $s mean] 3.0 1e-12 "mean of $vs"
        check::near [dict get $s sigma] [expr {sqrt(2.5)}] 1e-12 "sigma (n-1) of $vs"
        check::that {[dict get $s n] == 5} "n of $vs"
    }
    foreach vs {{1 3} {3 1}} {
        set s [::mostrim::solver::stats $vs]
        check::near [dict get $s mean] 2.0 1e-12 "mean of $vs"
        check::near [dict get $s sigma] [expr {sqrt(2.0)}] 1e-12 "sigma of $vs"
    }
}
check::case solver_stats_rejects {
    check::fails {::mostrim::solver::stats {}} "*at least 2*"
    check::fails {::mostrim::solver::stats {1.5}} "*at least 2*"
    check::fails {::mostrim::solver::stats {1 x 3}} "*not a number*"
    check::fails {::mostrim::solver::stats {1 nan 3}} "*not a number*"
    check::fails {::mostrim::solver::stats {1 2 1e}} "*not a number*"
}
check::case solver_gauss_zero_mean {
    set s [::mostrim::solver::spec [gauss 20000 0.0 2.0 11]]
    check::near [dict get $s mean] 0.0 0.06 "mean"
    check::near [dict get $s sigma] 2.0 0.04 "sigma"
    check::near [dict get $s exact] [expr {6.109 * 2.0}] [expr {0.02 * 6.109 * 2.0}] "exact"
    check::near [dict get $s exact] [::mostrim::solver::bound [dict get $s mean] [dict get $s sigma]] 1e-9 "exact is bound(mean, sigma)"
    check::that {[dict get $s exact] <= [dict get $s bound_linear]} "exact <= linear"
}
check::case solver_gauss_shifted_mean {
    foreach m {3.0 -3.0} {
        set s [::mostrim::solver::spec [gauss 20000 $m 2.0 29]]
        check::near [dict get $s mean] $m 0.06 "mean"
        check::near [dict get $s sigma] 2.0 0.04 "sigma"
        check::near [dict get $s exact] 14.9956 0.3 "exact, mean $m"
        check::near [dict get $s bound_linear] [expr {abs([dict get $s mean]) + 6.109 * [dict get $s sigma]}] 1e-9 "linear"
        check::that {[dict get $s exact] <= [dict get $s bound_linear]} "exact <= linear"
    }
}

# ---------------------------------------------------------------- classify
check::case classify_orders_and_band {
    check::that {[::mostrim::offset::classify 1.8 0.0 1.8] eq "1"} "Q high"
    check::that {[::mostrim::offset::classify 0.0 1.8 1.8] eq "0"} "QB high"
    check::that {[::mostrim::offset::classify 1.62 0.01 1.62] eq "1"} "Q high at 1.62"
    check::that {[::mostrim::offset::classify 0.01 1.62 1.62] eq "0"} "QB high at 1.62"
    check::that {[::mostrim::offset::classify 1.0 0.8 1.8] eq "u"} "small difference"
    check::that {[::mostrim::offset::classify 0.8 1.0 1.8] eq "u"} "small difference, other order"
    check::that {[::mostrim::offset::classify 0.9 0.0 1.8] eq "u"} "exactly half a supply"
    check::that {[::mostrim::offset::classify 0.9 0.9 1.8] eq "u"} "tie"
    check::that {[::mostrim::offset::classify 1.3 0.3 1.8] eq "1"} "more than half"
    check::that {[::mostrim::offset::classify 0.3 1.3 1.8] eq "0"} "more than half, other order"
}
check::case classify_rejects {
    check::fails {::mostrim::offset::classify x 0 1.8} "*not a number*"
    check::fails {::mostrim::offset::classify 1.8 {} 1.8} "*not a number*"
    check::fails {::mostrim::offset::classify 1.8 0 nan} "*not a number*"
    check::fails {::mostrim::offset::classify 1.8 0 0} "*positive*"
    check::fails {::mostrim::offset::classify 1.8V 0 1.8} "*not a number*"
}

# ---------------------------------------------------------------- bisect
proc latch {off v} { expr {$v > $off ? 1 : 0} }
proc latch_inverted {off v} { expr {$v > $off ? 0 : 1} }
proc latch_band {off band v} {
    if {abs($v - $off) < $band} { return u }
    expr {$v > $off ? 1 : 0}
}
proc latch_band_inverted {off band v} {
    if {abs($v - $off) < $band} { return u }
    expr {$v > $off ? 0 : 1}
}
# unresolved from off - below to off + above
proc latch_skew {off below above v} {
    if {$v > $off - $below && $v < $off + $above} { return u }
    expr {$v > $off ? 1 : 0}
}
proc latch_tie {v} {
    # A symmetric noiseless latch: an exact tie never resolves.
    if {$v == 0} { return u }
    expr {$v > 0 ? 1 : 0}
}
proc latch_end_u {end v} { if {$v == $end} { return u }; expr {$v > 0 ? 1 : 0} }

check::case bisect_synthetic_latch {
    foreach off {37.3 -37.3 12.34 -12.34 0.07 -0.07 150.0 -150.0 199.9 -199.9 -0.05} {
        foreach kind {latch latch_inverted} {
            set r [::mostrim::offset::bisect [list $kind $off]]
            check::near [dict get $r offset_mv] $off 0.1 "$kind OFF=$off"
            check::near [dict get $r offset_mv] $off 0.05 "$kind OFF=$off, half the resolution"
        }
    }
}
check::case bisect_known_sequence {
    # OFF = +37.3 mV: every probe typed in, so a factor of 2 in the split,
    # swapped ends or a swapped sign change the sequence.
    set r [::mostrim::offset::bisect [list latch 37.3]]
    set expect {
        {-200.0 0} {200.0 1} {0.05 0} {100.025 1} {50.0375 1} {25.04375 0}
        {37.540625 1} {31.2921875 0} {34.41640625 0} {35.978515625 0}
        {36.7595703125 0} {37.15009765625 0} {37.345361328125 1} {37.2477294921875 0}
    }
    check::that {[dict get $r decisions] == 14} "14 decisions, got [dict get $r decisions]"
    foreach got [dict get $r probes] want $expect {
        check::near [lindex $got 0] [lindex $want 0] 1e-9 "probe split"
        check::that {[lindex $got 1] eq [lindex $want 1]} "probe $got, expected $want"
    }
    check::near [dict get $r offset_mv] 37.29654541015625 1e-9 "offset"
    check::that {abs([dict get $r offset_mv] + 37.3) > 1} "not -37.3"
    check::that {abs([dict get $r offset_mv] - 74.6) > 1} "not 74.6"
    set r [::mostrim::offset::bisect [list latch -37.3]]
    check::near [dict get $r offset_mv] -37.3 0.1 "OFF=-37.3"
    check::that {[lindex [dict get $r probes] 2] eq {0.05 1}} "first split +0.05 decides 1 for OFF=-37.3"
}
check::case bisect_zero_offset_no_fake_flip {
    set r [::mostrim::offset::bisect latch_tie]
    check::that {[lindex [dict get $r probes] 2 0] == 0.05} "first split at +0.05 mV"
    foreach pr [dict get $r probes] {
        check::that {[lindex $pr 0] != 0} "no probe at exactly 0 mV"
        check::that {[lindex $pr 1] ne "u"} "no unresolved decision"
    }
    check::that {[dict get $r offset_mv] != 0} "not exactly 0 as a fake flip"
    check::near [dict get $r offset_mv] 0 0.1 "tie latch offset"
    set r [::mostrim::offset::bisect [list latch 0]]
    check::near [dict get $r offset_mv] 0 0.05 "OFF=0"
}
check::case bisect_unresolved_band {
    # a band of half-width 0.5 mV: both edges bisected, the flip at the band's centre
    foreach off {-12.34 20.0 0.0 0.07} {
        foreach kind {latch_band latch_band_inverted} {
            set r [::mostrim::offset::bisect [list $kind $off 0.5]]
            check::near [dict get $r offset_mv] $off 0.1 "$kind: centre of the band, OFF=$off"
            check::near [dict get $r band_mv] 1.0 0.2 "$kind: band width, OFF=$off"
            check::that {[dict get $r edge_lo_mv] < [dict get $r edge_hi_mv]} "edges in order"
            check::near [dict get $r edge_lo_mv] [expr {$off - 0.5}] 0.1 "$kind: lower edge"
        }
    }
    # a band narrower than the resolution that a probe still hits
    set r [::mostrim::offset::bisect [list latch_band 5.0 0.02]]
    check::near [dict get $r offset_mv] 5.0 0.1 "narrow band"
    # no band: width 0
    set r [::mostrim::offset::bisect [list latch 12.0]]
    check::that {[dict get $r band_mv] == 0} "no unresolved probe, no band"
    # an asymmetric band: centre between its edges, not at the probe that found it
    set r [::mostrim::offset::bisect [list latch_skew 10.0 0.2 2.0]]
    check::near [dict get $r offset_mv] 10.9 0.1 "centre of a skewed band"
    check::near [dict get $r band_mv] 2.2 0.2 "width of a skewed band"
}
check::case bisect_ends_same {
    check::fails {::mostrim::offset::bisect [list latch 250]} "*ends do not decide opposite*"
    check::fails {::mostrim::offset::bisect [list latch -250]} "*ends do not decide opposite*"
}
check::case bisect_u_at_end {
    check::fails {::mostrim::offset::bisect [list latch_end_u -200.0]} "*unresolved at an end*"
    check::fails {::mostrim::offset::bisect [list latch_end_u 200.0]} "*unresolved at an end*"
}
check::case bisect_rejects {
    check::fails {::mostrim::offset::bisect {apply {v {return 1.0}}}} "*not 1, 0 or u*"
    check::fails {::mostrim::offset::bisect {apply {v {return {}}}}} "*not 1, 0 or u*"
    check::fails {::mostrim::offset::bisect [list latch 1] -lo 5 -hi 5} "*not below*"
    check::fails {::mostrim::offset::bisect [list latch 1] -resolution 0} "*positive*"
    check::fails {::mostrim::offset::bisect [list latch 1] -step 1} "*unknown option*"
    check::fails {::mostrim::offset::bisect [list latch 1] -lo} "*without a value*"
    check::fails {::mostrim::offset::bisect {apply {v {error "sim died"}}}} "*sim died*"
}
check::case bisect_options {
    set r [::mostrim::offset::bisect [list latch 20.0] -lo 10 -hi 50]
    check::that {[lindex [dict get $r probes] 2 0] == 30.0} "first split outside the range -> midpoint"
    check::near [dict get $r offset_mv] 20.0 0.1 "OFF=20 in 10..50"
    set r [::mostrim::offset::bisect [list latch 3.21] -resolution 0.01]
    check::near [dict get $r offset_mv] 3.21 0.01 "resolution 0.01"
}

# ---------------------------------------------------------------- ngspice session
check::case ngspice_divider_alterparam {
    set log [file join $::scratch divider.log]
    set s [::mostrim::ngspice::open tests/cases/lib_divider.cir -log $log]
    foreach {r1 want} {1k 0.5 3k 0.25 9k 0.1 500 0.6666667 1k 0.5} {
        set t [::mostrim::ngspice::run $s [list "alterparam r1=$r1" reset op {print v(b)}]]
        set d [::mostrim::ngspice::figures $t {v(b)}]
        check::near [dict get $d v(b)] $want 1e-6 "v(b) at r1=$r1"
    }
    ::mostrim::ngspice::close $s
    set f [open $log]; set text [read $f]; close $f
    check::that {[string first "> alterparam r1=9k" $text] >= 0} "log holds what was sent"
    check::that {[string first "< v(b) = 1.000000e-01" $text] >= 0} "log holds what was received"
}
check::case ngspice_bad_deck {
    check::fails {::mostrim::ngspice::open tests/cases/lib_bad.cir} "*unknown subckt*"
    check::fails {::mostrim::ngspice::open tests/cases/lib_no_such_deck.cir} "*cannot read*"
}
check::case ngspice_run_errors {
    foreach {cmds pattern} {
        {{print v(nosuch)}} "*not available*"
        {{nosuchcommand}} "*no such command*"
        {{tran 1p 1n} {meas tran t1 when v(b)=5}} "*failed*"
    } {
        set s [::mostrim::ngspice::open tests/cases/lib_divider.cir]
        check::fails {::mostrim::ngspice::run $s $cmds} $pattern
        check::fails {::mostrim::ngspice::close $s} "*ngspice reported*"
    }
}
check::case ngspice_ended_early {
    set s [::mostrim::ngspice::open tests/cases/lib_divider.cir]
    check::fails {::mostrim::ngspice::run $s {quit}} "*ended before*"
    check::fails {::mostrim::ngspice::run $s {op}} "*has ended*"
    check::fails {::mostrim::ngspice::close $s} "*ngspice reported*"
}
# The hang is ngspice waiting on `shell sleep 3`; ngspice is ended by its id
# at the time-out, and the sleep ends by itself.
check::case ngspice_timeout {
    set s [::mostrim::ngspice::open tests/cases/lib_divider.cir -timeout 1000]
    set t0 [clock milliseconds]
    check::fails {::mostrim::ngspice::run $s {{shell sleep 3}}} "*time-out*"
    check::that {[clock milliseconds] - $t0 < 2500} "time-out within its guard"
    check::fails {::mostrim::ngspice::close $s} "*ngspice reported*"
}
check::case ngspice_meas_figures {
    set s [::mostrim::ngspice::open tests/cases/lib_divider.cir]
    set t [::mostrim::ngspice::run $s {{tran 1p 1n} {meas tran vmid find v(b) at=0.5n}
        {print v(a)[10]} {print mean(v(b))}}]
    set d [::mostrim::ngspice::figures $t {vmid v(a)[10] mean(v(b))}]
    check::near [dict get $d vmid] 0.5 1e-6 "meas vmid"
    check::near [dict get $d v(a)\[10\]] 1.0 1e-6 "one point of a vector"
    check::near [dict get $d mean(v(b))] 0.5 1e-6 "mean of a vector"
    # A whole transient vector prints as a table, not as a figure.
    set t [::mostrim::ngspice::run $s {{print v(a)}}]
    ::mostrim::ngspice::close $s
    check::fails {::mostrim::ngspice::figures $t {v(a)}} "*v(a) missing*"
}

# ---------------------------------------------------------------- figures
proc readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
check::case figures_good_log {
    set d [::mostrim::ngspice::figures [readfile tests/cases/lib_good.log] {v(q) v(qb) tdel model_code_error}]
    check::near [dict get $d v(q)] 1.8 1e-12 "v(q)"
    check::near [dict get $d v(qb)] 2.3e-3 1e-15 "v(qb)"
    check::near [dict get $d tdel] 1.2345e-10 1e-20 "tdel from meas, not targ or trig"
    check::near [dict get $d model_code_error] 0 0 "a figure named *_error"
}
check::case figures_bad_text {
    foreach {file names pattern} {
        lib_truncated.log {v(q) v(qb)} "*truncated*"
        lib_truncated_missing.log {v(q) v(qb)} "*v(qb) missing*"
        lib_garbled.log {v(q) v(qb)} "*not a number*"
        lib_nan.log {v(q) v(qb)} "*not a number*"
        lib_measfail.log {v(q)} "*error text*"
        lib_failed_only.log {tdel} "*error text*failed*"
        lib_error.log {v(qb)} "*error text*"
        lib_empty.log {} "*empty*"
        lib_conflict.log {v(q)} "*two values*"
    } {
        check::fails {::mostrim::ngspice::figures [readfile tests/cases/$file] $names} $pattern
    }
    check::fails {::mostrim::ngspice::figures "" {}} "*empty*"
    check::fails {::mostrim::ngspice::figures " \n\n" {}} "*empty*"
    check::fails {::mostrim::ngspice::figures "vq = 1.0\n" {vq vqb}} "*vqb missing*"
}

# ---------------------------------------------------------------- spec_exact.tcl
proc spec_exact {args} {
    set rc [catch {exec [info nameofexecutable] benches/spec_exact.tcl {*}$args 2>@1} out opts]
    list $rc $out
}
proc printed {out} { ::mostrim::ngspice::figures "$out\n" }
check::case spec_exact_values {
    lassign [spec_exact tests/cases/lib_values.csv] rc out
    check::that {$rc == 0} "exit 0: $out"
    set d [printed $out]
    set data {
        tt,cal.raw_offset_mv {10 -4 6 2 -8 12}
        fs_hot,cal.raw_offset_mv {25 -10 14 -21 8 30}
        tt,cal.residual_offset_mv {1.2 -0.8 0.5 -1.1 0.9 -0.3}
        fs_hot,cal.residual_offset_mv {0.4 -0.2 0.3 -0.5 0.1 0.2}
    }
    foreach {k vs} $data {
        set s [::mostrim::solver::spec $vs]
        check::near [dict get $d exact_spec_mv\[$k\]] [dict get $s exact] 6e-5 "exact $k"
        check::near [dict get $d mean_mv\[$k\]] [dict get $s mean] 6e-5 "mean $k"
        check::near [dict get $d sigma_mv\[$k\]] [dict get $s sigma] 6e-5 "sigma $k"
        check::near [dict get $d linear_spec_mv\[$k\]] [dict get $s bound_linear] 6e-5 "linear $k"
        check::that {[dict get $d samples\[$k\]] == 6} "samples $k"
    }
    # By hand: mean 3, sigma sqrt(310/5) = 7.8740, linear 3 + 6.109 x 7.8740 = 51.1023.
    check::near [dict get $d mean_mv\[tt,cal.raw_offset_mv\]] 3.0 1e-9 "typed mean"
    check::near [dict get $d sigma_mv\[tt,cal.raw_offset_mv\]] 7.8740 1e-4 "typed sigma"
    check::near [dict get $d linear_spec_mv\[tt,cal.raw_offset_mv\]] 51.1023 1e-4 "typed linear"
    check::that {[string first "delay.sense_delay_ns" $out] < 0} "other figures are not offsets"
}
check::case spec_exact_worst_both_orders {
    # Worst raw is fs_hot (first in corner order), worst residual is tt
    # (last); a reversed file must give the same.
    set lines [split [string trimright [readfile tests/cases/lib_values.csv] \n] \n]
    set rev [file join $::scratch values_reversed.csv]
    set f [open $rev w]
    puts $f [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    close $f
    foreach file [list tests/cases/lib_values.csv $rev] {
        lassign [spec_exact $file] rc out
        check::that {$rc == 0} "exit 0 on $file: $out"
        set d [printed $out]
        set raw [::mostrim::solver::spec {25 -10 14 -21 8 30}]
        set res [::mostrim::solver::spec {1.2 -0.8 0.5 -1.1 0.9 -0.3}]
        check::near [dict get $d exact_spec_worst_mv\[cal.raw_offset_mv\]] [dict get $raw exact] 6e-5 "worst raw"
        check::near [dict get $d exact_spec_worst_mv\[cal.residual_offset_mv\]] [dict get $res exact] 6e-5 "worst residual"
        check::that {[regexp {exact_spec_worst_mv\[cal.raw_offset_mv\] = \S+ corner= fs_hot} $out]} "raw worst at fs_hot"
        check::that {[regexp {exact_spec_worst_mv\[cal.residual_offset_mv\] = \S+ corner= tt} $out]} "residual worst at tt"
    }
}
check::case spec_exact_bad_input {
    foreach {file pattern} {
        tests/cases/lib_values_truncated.csv "*truncated*"
        tests/cases/lib_values_garbled.csv "*not a number*"
        tests/cases/lib_values_missing.csv "*missing at corner fs_hot*"
        tests/cases/lib_no_such_values.csv "*cannot read*"
        tests/cases/lib_empty.log "*empty*"
        tests/cases/lib_good.log "*no column*"
    } {
        lassign [spec_exact $file] rc out
        check::that {$rc != 0} "non-zero exit on $file"
        check::that {[string match $pattern $out]} "message for $file: $out"
        check::that {[string first "exact_spec_mv" $out] < 0} "no figure printed for $file"
    }
    set one [file join $::scratch one_sample.csv]
    set f [open $one w]
    puts $f "corner,figure,sample,value\ntt,cal.raw_offset_mv,0,3\ntt,cal.residual_offset_mv,0,1"
    close $f
    lassign [spec_exact $one] rc out
    check::that {$rc != 0 && [string match "*at least 2*" $out]} "one sample fails: $out"
}

file delete -force $scratch
check::finish
