#!/usr/bin/env tclsh
# Calibration bench: one mismatch sample (signoff's seed, in the header), one circuit.
#   raw offset      bisection over -200..200 mV to 0.1 mV at code 0, half legs off
#   search          the calibration's SAR (benches/lib/sar.tcl, the committed decode table)
#                   on transistors, inputs at the precharge level, majority of three a step
#   residual        bisection over -200..200 mV to 0.1 mV at the code found, half legs off
# Decisions: benches/lib/decide.tcl (Q - QB read 4.5 ns after SAE, as the calibration
# takes it). The model's code error is not printed here.
#
# Prints: raw_offset_mv, code, sign, mag, residual_offset_mv, decisions, run_s.
# Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), or by
# hand with those set. Exits non-zero when a simulation, a measurement or a bisection fails.

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "cal: $v is not set"; exit 2 }
}
set t0 [clock milliseconds]

proc run {} {
    set s [::mostrim::decide::open $::env(SIGNOFF_DIR)]
    set raw [::mostrim::decide::bisect $s [::mostrim::sar::code_to_legs 0]]
    set cal [::mostrim::decide::sar $s]
    set code [dict get $cal code]
    set res [::mostrim::decide::bisect $s [::mostrim::sar::code_to_legs $code]]
    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    dict create raw [dict get $raw offset_mv] code $code sign [dict get $cal sign] \
        mag [dict get $cal mag] residual [dict get $res offset_mv] decisions $n
}

if {[catch run r]} {
    puts stderr "cal: $r"
    puts stderr "cal: see [file join $::env(SIGNOFF_DIR) decide.log]"
    exit 1
}
puts "raw_offset_mv = [format %.3f [dict get $r raw]]"
puts "code = [dict get $r code]"
puts "sign = [dict get $r sign]"
puts "mag = [dict get $r mag]"
puts "residual_offset_mv = [format %.3f [dict get $r residual]]"
puts "decisions = [dict get $r decisions]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
