#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# offset.tcl  raw offset of one sample, for the model's record
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "offset: $v is not set"; exit 2 }
}
set t0 [clock milliseconds]

# The flip at code 0 in a bracket that widens four times a side until its ends part.
proc run {} {
    set s [::mostrim::decide::open $::env(SIGNOFF_DIR)]
    set r [::mostrim::decide::near $s [::mostrim::sar::code_to_legs 0] 0.0 -below 8 -above 8]
    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    dict set r decisions $n
    return $r
}

if {[catch run r]} {
    puts stderr "offset: $r"
    puts stderr "offset: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
puts "raw_offset_mv = [format %.3f [dict get $r offset_mv]]"
puts "band_mv = [format %.3f [dict get $r band_mv]]"
puts "widened = [dict get $r widened]"
puts "decisions = [dict get $r decisions]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
