#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim.tcl  trim bench: nominal die, offset at every code -31..+31
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "trim: $v is not set"; exit 2 }
}
set t0 [clock milliseconds]

# The sum of the weights of the bits of m (each bit's weight: off(2^k) - off(0)).
proc Sum {w m} {
    set t 0.0
    foreach k {0 1 2 3 4} { if {($m >> $k) & 1} { set t [expr {$t + [dict get $w $k]}] } }
    return $t
}

proc run {} {
    set s [::mostrim::decide::open $::env(SIGNOFF_DIR)]
    set r [::mostrim::decide::bisect $s [::mostrim::sar::code_to_legs 0]]
    set o0 [dict get $r offset_mv]
    set off [dict create 0 $o0]
    set banded [expr {[dict get $r band_mv] > 0}]
    set band_max [dict get $r band_mv]
    set widened 0
    foreach side {1 -1} {
        set w [dict create]
        for {set m 1} {$m <= 31} {incr m} {
            set c [expr {$side * $m}]
            if {($m & ($m - 1)) == 0} {
                # a bit alone, first met: its weight extrapolated from the bits below
                set k [expr {round(log($m) / log(2))}]
                if {$k == 0} {
                    set west [expr {$side * 1.5}]
                } elseif {$k == 1 || abs([dict get $w [expr {$k - 2}]]) < 0.05} {
                    set west [expr {2.0 * [dict get $w [expr {$k - 1}]]}]
                } else {
                    set west [expr {[dict get $w [expr {$k - 1}]] ** 2 / [dict get $w [expr {$k - 2}]]}]
                }
                set guess [expr {$o0 + $west}]
            } else {
                # the code before, plus the change of the sum of the bits' weights
                set guess [expr {[dict get $off [expr {$c - $side}]] + [Sum $w $m] - [Sum $w [expr {$m - 1}]]}]
            }
            set r [::mostrim::decide::near $s [::mostrim::sar::code_to_legs $c] $guess -below 0.4 -above 0.4]
            dict set off $c [dict get $r offset_mv]
            incr widened [dict get $r widened]
            if {[dict get $r band_mv] > 0} { incr banded }
            set band_max [expr {max($band_max, [dict get $r band_mv])}]
            if {($m & ($m - 1)) == 0} { dict set w $k [expr {[dict get $off $c] - $o0}] }
        }
    }
    # decision memory at both ends of the range and at code 0
    set memory 0.0
    foreach c {0 31 -31} {
        set m [::mostrim::decide::memory $s [::mostrim::sar::code_to_legs $c] [dict get $off $c] \
            -below 1 -above 1]
        set memory [expr {max($memory, [dict get $m memory_mv])}]
    }

    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    set f [open [file join $::env(SIGNOFF_DIR) trim_offsets.tsv] w]
    puts $f "code\toffset_mv"
    for {set c -31} {$c <= 31} {incr c} { puts $f "$c\t[format %.3f [dict get $off $c]]" }
    close $f
    dict merge [::mostrim::decide::sweep_figures $off] \
        [dict create offset_0_mv $o0 widened $widened banded $banded band_max_mv $band_max \
            memory_max_mv $memory decisions $n]
}

if {[catch run r]} {
    puts stderr "trim: $r"
    puts stderr "trim: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
foreach k {range_positive_mv range_negative_mv step_max_mv lsb_mv offset_0_mv band_max_mv memory_max_mv} {
    puts "$k = [format %.3f [dict get $r $k]]"
}
foreach k {step_max_code widened banded decisions} { puts "$k = [dict get $r $k]" }
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
