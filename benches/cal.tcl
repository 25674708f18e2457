#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cal.tcl  calibration bench: one mismatch sample, decided as in use
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib decide.tcl]
source [file join $here lib model.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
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

    # the model's parameters on this die: the raw offset and the six weights of the side
    # in use, each a flip of the same circuit
    lassign [::mostrim::model::lsb_of $code [dict get $raw offset_mv]] lsb span
    set w [::mostrim::model::weights [list ::mostrim::decide::near $s] [dict get $cal sign] \
        $lsb $span [dict get $raw offset_mv]]

    set n [::mostrim::decide::count $s]
    set cycles [::mostrim::decide::cycles $s]
    ::mostrim::decide::close $s

    # the model calibrates with them: mostrim_cal around mostrim_model
    set params [dict create vos_mv [dict get $raw offset_mv] \
        temp_c $::env(SIGNOFF_TEMP) vdd_v $::env(SIGNOFF_VDD) v_ref $::env(SIGNOFF_VDD)]
    foreach k {w_tl0 w_tl1 w_tl2 w_tl3 w_tl4 w_tr0 w_tr1 w_tr2 w_tr3 w_tr4 w_hl w_hr} {
        dict set params $k [format %.4f [dict get $w $k]]
    }
    set vvp [::mostrim::model::build [file join $::env(SIGNOFF_DIR) model]]
    set m [::mostrim::model::calibrate $vvp $params]

    dict create raw [dict get $raw offset_mv] raw_band [dict get $raw band_mv] \
        code $code sign [dict get $cal sign] mag [dict get $cal mag] \
        residual [dict get $mem centre] memory [dict get $mem memory_mv] \
        band [dict get $mem band_mv] decisions $n cycles $cycles \
        weights $w model_code [dict get $m code] \
        weight_decisions [dict get $w decisions] weight_widened [dict get $w widened]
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
puts "model_code = [dict get $r model_code]"
puts "model_code_error_lsb = [expr {[dict get $r model_code] - [dict get $r code]}]"
foreach k {w_tl4 w_tl3 w_tl2 w_tl1 w_tl0 w_tr4 w_tr3 w_tr2 w_tr1 w_tr0 w_hl w_hr} {
    puts "model_${k}_mv = [format %.3f [dict get $r weights $k]]"
}
puts "weight_decisions = [dict get $r weight_decisions]"
puts "weight_widened = [dict get $r weight_widened]"
puts "decisions = [dict get $r decisions]"
puts "cycles = [dict get $r cycles]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
