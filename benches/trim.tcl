#!/usr/bin/env tclsh
# Trim bench: the nominal die's offset at every code -31..+31 (code c >= 0: TL = c;
# c < 0: TR = |c|; half legs off), in one circuit. Decisions: benches/lib/decide.tcl.
#
# Code 0 is bisected over -200..200 mV to 0.1 mV. Every other code is bisected, with the
# same extractor, over a bracket of +-0.4 mV around a prediction: the code before plus the
# change in the sum of its bits' weights (a bit's weight is the offset its code alone adds
# to code 0); at a bit's own code, its weight extrapolated from the two bits below. The
# bracket's ends must decide opposite; when they don't, it widens four times a side and
# the bisection is redone (up to -200..200 mV). The widenings are counted and printed.
#
# Prints: range_positive_mv = off(31) - off(0), range_negative_mv = off(0) - off(-31),
# step_max_mv (largest |off(c+1) - off(c)|), step_max_code (its c), lsb_mv =
# (off(31) - off(-31)) / 62, offset_0_mv, widened, ended_u (bisections that ended on an
# unresolved decision, whose offset is that probe), decisions, run_s. The offset of every
# code goes to $SIGNOFF_DIR/trim_offsets.tsv.
# Exits non-zero when a simulation, a measurement or a bisection fails.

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
    set ended_u [expr {[lindex [dict get $r probes] end 1] eq "u"}]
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
            if {[lindex [dict get $r probes] end 1] eq "u"} { incr ended_u }
            if {($m & ($m - 1)) == 0} { dict set w $k [expr {[dict get $off $c] - $o0}] }
        }
    }
    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    set f [open [file join $::env(SIGNOFF_DIR) trim_offsets.tsv] w]
    puts $f "code\toffset_mv"
    for {set c -31} {$c <= 31} {incr c} { puts $f "$c\t[format %.3f [dict get $off $c]]" }
    close $f
    dict merge [::mostrim::decide::sweep_figures $off] \
        [dict create offset_0_mv $o0 widened $widened ended_u $ended_u decisions $n]
}

if {[catch run r]} {
    puts stderr "trim: $r"
    puts stderr "trim: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
foreach k {range_positive_mv range_negative_mv step_max_mv lsb_mv offset_0_mv} {
    puts "$k = [format %.3f [dict get $r $k]]"
}
foreach k {step_max_code widened ended_u decisions} { puts "$k = [dict get $r $k]" }
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
