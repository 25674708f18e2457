#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# drift.tcl  drift bench: the code held over temperature and supply
# ---------------------------------------------------------------------------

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
