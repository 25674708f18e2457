#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cal.tcl  calibration bench: one mismatch sample, decided as in use
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "cal: $v is not set"; exit 2 }
}
set t0 [clock milliseconds]

# The LSB the raw offset is predicted with from the code found; a miss widens the bracket.
set lsb_guess 2.35

proc run {} {
    set s [::mostrim::decide::open $::env(SIGNOFF_DIR)]

    # search: the calibration's SAR on transistors
    set cal [::mostrim::decide::sar $s]
    set code [dict get $cal code]

    # raw offset at code 0, bracketed around what the code predicts
    set guess [expr {-$code * $::lsb_guess}]
    set raw [::mostrim::decide::near $s [::mostrim::sar::code_to_legs 0] $guess -below 4 -above 4]

    # residual at the code found, after a forced 1 and after a forced 0
    set mem [::mostrim::decide::memory $s [::mostrim::sar::code_to_legs $code] 0.0 -below 1.2 -above 1.2]

    set n [::mostrim::decide::count $s]
    set cycles [::mostrim::decide::cycles $s]
    ::mostrim::decide::close $s
    dict create raw [dict get $raw offset_mv] raw_band [dict get $raw band_mv] \
        code $code sign [dict get $cal sign] mag [dict get $cal mag] \
        residual [dict get $mem centre] memory [dict get $mem memory_mv] \
        band [dict get $mem band_mv] decisions $n cycles $cycles
}

if {[catch run r]} {
    puts stderr "cal: $r"
    puts stderr "cal: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
puts "raw_offset_mv = [format %.3f [dict get $r raw]]"
puts "raw_band_mv = [format %.3f [dict get $r raw_band]]"
puts "code = [dict get $r code]"
puts "sign = [dict get $r sign]"
puts "mag = [dict get $r mag]"
puts "residual_offset_mv = [format %.3f [dict get $r residual]]"
puts "memory_mv = [format %.3f [dict get $r memory]]"
puts "band_mv = [format %.3f [dict get $r band]]"
puts "decisions = [dict get $r decisions]"
puts "cycles = [dict get $r cycles]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
