#!/usr/bin/env tclsh
# Drift bench: one mismatch sample at typical process, in one circuit.
#   temperature  search (the calibration's SAR, benches/lib/sar.tcl) at 27 C; bisection at
#                27 C over -200..200 mV to 0.1 mV at the code found; then, with that code
#                held, bisection at -40 C and at 125 C (option temp, checked on every
#                transient). offset_shift_mv = max(|off(-40) - off(27)|, |off(125) - off(27)|)
#   supply       at 27 C: search at 1.62 V and bisect there, then bisect at 1.98 V with that
#                code held; and the reverse (search at 1.98 V, held at 1.62 V).
#                supply_shift_mv = the larger of the two shifts
# The held-code bisections use the same extractor over a bracket of +-2 mV around the
# offset they are compared with, widened four times a side (up to -200..200 mV) when its
# ends do not decide opposite; the bracket at the search's own supply is centred on 0 mV.
# Decisions: benches/lib/decide.tcl.
#
# Prints: offset_shift_mv, offset_27_mv, offset_m40_mv, offset_125_mv, code,
# supply_shift_mv, code_1v62, code_1v98, decisions, run_s.
# Exits non-zero when a simulation, a measurement or a bisection fails.

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "drift: $v is not set"; exit 2 }
}
set t0 [clock milliseconds]

proc near {s code guess} {
    dict get [::mostrim::decide::near $s [::mostrim::sar::code_to_legs $code] $guess \
        -below 2.0 -above 2.0] offset_mv
}

# Search at supply v1, bisect there and at v2 with the code held; returns {code off1 off2}.
proc held {s v1 v2} {
    ::mostrim::decide::vdd $s $v1
    set code [dict get [::mostrim::decide::sar $s] code]
    set o1 [near $s $code 0.0]
    ::mostrim::decide::vdd $s $v2
    set o2 [near $s $code $o1]
    list $code $o1 $o2
}

proc run {} {
    set s [::mostrim::decide::open $::env(SIGNOFF_DIR)]
    ::mostrim::decide::temp $s 27
    set code [dict get [::mostrim::decide::sar $s] code]
    set o27 [dict get [::mostrim::decide::bisect $s [::mostrim::sar::code_to_legs $code]] offset_mv]
    ::mostrim::decide::temp $s -40
    set om40 [near $s $code $o27]
    ::mostrim::decide::temp $s 125
    set o125 [near $s $code $o27]
    ::mostrim::decide::temp $s 27
    lassign [held $s 1.62 1.98] ca a1 a2
    lassign [held $s 1.98 1.62] cb b1 b2
    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    dict create shift [::mostrim::decide::shift_max $o27 [list $om40 $o125]] \
        o27 $o27 om40 $om40 o125 $o125 code $code \
        supply [expr {max(abs($a2 - $a1), abs($b2 - $b1))}] ca $ca cb $cb decisions $n
}

if {[catch run r]} {
    puts stderr "drift: $r"
    puts stderr "drift: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
foreach {name k} {offset_shift_mv shift offset_27_mv o27 offset_m40_mv om40 offset_125_mv o125} {
    puts "$name = [format %.3f [dict get $r $k]]"
}
puts "code = [dict get $r code]"
puts "supply_shift_mv = [format %.3f [dict get $r supply]]"
puts "code_1v62 = [dict get $r ca]"
puts "code_1v98 = [dict get $r cb]"
puts "decisions = [dict get $r decisions]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
