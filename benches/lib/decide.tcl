# decide.tcl -- one offset decision of the sense amplifier on transistors, for the
# cal, trim and drift benches. One ngspice pipe session (ngspice.tcl) on one deck:
# a mismatch sample stays one circuit while the code, the split, the mode, the supply
# and the temperature change by alterparam / option temp and reset.
#
# The deck instantiates mostrim_column as cells/mostrim_column.spice defines it: every WL
# low, WE0 = WE1 = 0, D = 0, SEL0_B = 0 (pair 0 selected), SEL1_B = 1. PCH_B and SAE come
# through sky130_fd_sc_hd__buf_4, TL*, TR*, HL and HR through buf_2, from sources with
# 50 ps edges whose levels are .params. The split source holds one bitline at vdd and
# lowers the other by |vin| through 2 kOhm each (positive vin: DL above DLB, BLB0 lowered).
#   offset mode: PCH_B low 0..1 ns, then high; S/SB settle on the split for 1.5 ns;
#                SAE crosses VDD/2 at its pin at about 2.5 ns; Q - QB read at 4.0 ns.
#   search mode: PCH_B low throughout, vin = 0 (calibration: inputs at the precharge level).
# A decision is 1 when Q is high (S fell: the latch read DL below DLB), 0 when QB is high,
# u when they are less than VDD/2 apart at the read (offset::classify).
#
#   set s [::mostrim::decide::open DIR ?-header F? ?-netlist F? ?-timeout MS?]
#   ::mostrim::decide::offset $s LEGS VIN_MV     -> 1 | 0 | u   (offset mode)
#   ::mostrim::decide::search $s LEGS            -> 1 | 0 | u   (search mode)
#   ::mostrim::decide::bisect $s LEGS ?bisect options?   -> offset::bisect's dict
#   ::mostrim::decide::near $s LEGS GUESS_MV ?-below mV? ?-above mV?
#       bisection over GUESS-below .. GUESS+above; when the ends do not decide opposite,
#       the bracket widens (x4 a side) up to -200..200 mV and the bisection is redone
#   ::mostrim::decide::sar $s                    -> sar::search's dict, on this session
#   ::mostrim::decide::temp $s T ; ::mostrim::decide::vdd $s V ; ::mostrim::decide::count $s
#   ::mostrim::decide::close $s
# LEGS is a dict {tl 0..31 tr 0..31 hl 0|1 hr 0|1}, as sar.tcl's decode gives it.
# Any ngspice error, failed measure or unparsed value is an error, never a decision.
#
# Pure helpers, with no simulator (tested in tests/test_benches.tcl):
#   ::mostrim::decide::sweep_figures OFFSETS -> dict range_positive_mv range_negative_mv
#       step_max_mv step_max_code lsb_mv, from a dict code -> offset over -31..31
#   ::mostrim::decide::shift_max REF OTHERS  -> largest |other - ref|

set _here [file dirname [file normalize [info script]]]
source [file join $_here ngspice.tcl]
source [file join $_here offset.tcl]
source [file join $_here sar.tcl]
source [file join $_here kitcells.tcl]

namespace eval ::mostrim::decide {
    variable root [file dirname [file dirname $::_here]]
    variable state [dict create]
    # times (ns) of the deck; the read is 1.5 ns after SAE crosses VDD/2 at its pin
    variable t_read 4.0
    variable bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
}
unset _here

proc ::mostrim::decide::deck {path header netlist} {
    variable root
    variable t_read
    variable bits
    set kit [::mostrim::kitcells::write {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nand2_1} \
        [file join [file dirname $path] kitcells.spice]]
    set t "* Mostrim offset decision (written by benches/lib/decide.tcl)\n"
    append t ".include $header\n.include $netlist\n"
    append t ".include [file join $root cells mostrim_column.spice]\n.include $kit\n"
    # levels: vin_mv (DL - DLB), mode (1 offset, 0 search), the code's pins (0 or 1)
    append t ".param vin_mv=0 mode=1 [join [lmap b $bits {set b $b=0}]]\n"
    append t "VDD vdd 0 {vdd}\n"
    # PCH_B: precharge on 0..1 ns, off after it in offset mode; held on in search mode
    append t "Vpch pch_s 0 pwl(0 0 1n 0 1.05n {vdd * mode})\n"
    append t "Xbpch pch_s 0 0 vdd vdd pch_a sky130_fd_sc_hd__buf_4\n"
    # SAE: the source rises at 2.40 ns; the buffer puts VDD/2 at the pin near 2.5 ns
    append t "Vsae sae_s 0 pwl(0 0 2.4n 0 2.45n {vdd})\n"
    append t "Xbsae sae_s 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4\n"
    foreach b $bits {
        append t "V$b ${b}_s 0 {vdd * $b}\nXb$b ${b}_s 0 0 vdd vdd ${b}_a sky130_fd_sc_hd__buf_2\n"
    }
    # the split: one bitline held at vdd, the other lowered by |vin|, each through 2 kOhm
    # (a read's cell current into the bitline, as a source resistance); BL0 and BLB0 are
    # the column's own nets, reached by their flattened names
    append t "Vsl sl 0 {vdd - max(-vin_mv, 0) * 1e-3}\nRsl sl xcol.bl0 2k\n"
    append t "Vslb slb 0 {vdd - max(vin_mv, 0) * 1e-3}\nRslb slb xcol.blb0 2k\n"
    # rows idle, no write, D = 0, pair 0 selected (SEL0_B = 0, SEL1_B = 1): static levels
    set wl [lrepeat 16 0]
    append t "Xcol [join $wl] pch_a 0 vdd 0 0 0 sae_a [join [lmap b $bits {set b ${b}_a}]] sa_q sa_qb vdd 0 mostrim_column\n"
    # the output latch's next stage, as in the column bench; the latch starts from a state
    append t "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n.ic v(sa_q)=0\n"
    append t ".save v(xcol.q) v(xcol.qb)\n.end\n"
    set f [::open $path w]; puts -nonewline $f $t; ::close $f
    return $path
}

proc ::mostrim::decide::open {dir args} {
    variable state
    set o [dict create -header "" -netlist "" -timeout 120000]
    if {[llength $args] % 2} { error "decide::open: option without a value" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "decide::open: unknown option \"$k\"" }
        dict set o $k $v
    }
    foreach {k var} {-header SIGNOFF_HEADER -netlist SIGNOFF_NETLIST} {
        if {[dict get $o $k] eq ""} {
            if {![info exists ::env($var)]} { error "decide::open: $var is not set" }
            dict set o $k $::env($var)
        }
        if {![file readable [dict get $o $k]]} { error "decide::open: cannot read [dict get $o $k]" }
    }
    # the supply is the header's .param vdd
    set f [::open [dict get $o -header]]; set h [read $f]; ::close $f
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $h -> vdd]} {
        error "decide::open: no .param vdd in [dict get $o -header]"
    }
    set temp ""
    regexp -line {^\.temp\s+([0-9.eE+-]+)\s*$} $h -> temp
    file mkdir $dir
    set deck [deck [file join $dir decide.cir] [dict get $o -header] [dict get $o -netlist]]
    set s [::mostrim::ngspice::open $deck -log [file join $dir decide.log] -timeout [dict get $o -timeout]]
    set params [dict create vin_mv 0 mode 1]
    variable bits
    foreach b $bits { dict set params $b 0 }
    dict set state $s [dict create params $params vdd [expr {double($vdd)}] temp $temp count 0]
    return $s
}

proc ::mostrim::decide::close {s} {
    variable state
    dict unset state $s
    ::mostrim::ngspice::close $s
}

proc ::mostrim::decide::count {s} {
    variable state
    dict get $state $s count
}

# The code's pins from a legs dict.
proc ::mostrim::decide::LegParams {legs} {
    foreach k {tl tr hl hr} {
        if {![dict exists $legs $k]} { error "decide: legs lack $k: $legs" }
    }
    dict with legs {}
    foreach {n v max} [list tl $tl 31 tr $tr 31 hl $hl 1 hr $hr 1] {
        if {![string is integer -strict $v] || $v < 0 || $v > $max} {
            error "decide: $n = '$v', 0..$max expected"
        }
    }
    set p [dict create hl $hl hr $hr]
    for {set i 4} {$i >= 0} {incr i -1} {
        dict set p tl$i [expr {($tl >> $i) & 1}]
        dict set p tr$i [expr {($tr >> $i) & 1}]
    }
    return $p
}

# One transient with the given .param values; returns 1, 0 or u.
proc ::mostrim::decide::Decide {s want} {
    variable state
    variable t_read
    set cur [dict get $state $s params]
    set cmds {}
    dict for {k v} $want {
        if {![dict exists $cur $k]} { error "decide: no parameter $k" }
        if {[dict get $cur $k] != $v} { lappend cmds "alterparam $k=$v" }
    }
    if {[llength $cmds]} { lappend cmds reset }
    lappend cmds "tran 10p [expr {$t_read + 0.05}]n 0 50p" \
        "meas tran vq find v(xcol.q) at=${t_read}n" "meas tran vqb find v(xcol.qb) at=${t_read}n" \
        "destroy all"
    set text [::mostrim::ngspice::run $s $cmds]
    set d [::mostrim::ngspice::figures $text {vq vqb}]
    dict set state $s params [dict merge $cur $want]
    dict set state $s count [expr {[dict get $state $s count] + 1}]
    return [::mostrim::offset::classify [dict get $d vq] [dict get $d vqb] [dict get $state $s vdd]]
}

proc ::mostrim::decide::offset {s legs vin_mv} {
    if {![::mostrim::offset::IsNumber $vin_mv]} { error "decide: vin_mv = '$vin_mv'" }
    # the split to 1 uV, so that a probe is never rounded onto 0 mV
    Decide $s [dict merge [LegParams $legs] [dict create mode 1 vin_mv [format %.4f $vin_mv]]]
}

proc ::mostrim::decide::search {s legs} {
    Decide $s [dict merge [LegParams $legs] [dict create mode 0 vin_mv 0]]
}

proc ::mostrim::decide::bisect {s legs args} {
    ::mostrim::offset::bisect [list ::mostrim::decide::offset $s $legs] {*}$args
}

proc ::mostrim::decide::near {s legs guess args} {
    set o [dict create -below 2.0 -above 2.0 -resolution 0.1]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "decide::near: unknown option \"$k\"" }
        dict set o $k $v
    }
    set below [dict get $o -below]
    set above [dict get $o -above]
    while 1 {
        set lo [expr {max(-200.0, $guess - $below)}]
        set hi [expr {min(200.0, $guess + $above)}]
        if {[catch {bisect $s $legs -lo $lo -hi $hi -resolution [dict get $o -resolution]} r opt]} {
            if {![string match "*ends do not decide opposite*" $r] && ![string match "*unresolved at an end*" $r]} {
                return -options $opt $r
            }
            if {$lo <= -200.0 && $hi >= 200.0} { return -options $opt $r }
            set below [expr {4 * $below}]
            set above [expr {4 * $above}]
            continue
        }
        dict set r lo $lo
        dict set r hi $hi
        return $r
    }
}

proc ::mostrim::decide::sar {s} {
    ::mostrim::sar::search [list ::mostrim::decide::search $s]
}

# Temperature of the circuit: option temp, then reset; checked by reading it back.
proc ::mostrim::decide::temp {s t} {
    variable state
    if {![::mostrim::offset::IsNumber $t]} { error "decide::temp: '$t'" }
    set text [::mostrim::ngspice::run $s [list "option temp=$t" reset "print @@temp_probe"]]
    dict set state $s temp $t
}

proc ::mostrim::decide::vdd {s v} {
    variable state
    if {![::mostrim::offset::IsNumber $v] || $v <= 0} { error "decide::vdd: '$v'" }
    ::mostrim::ngspice::run $s [list "alterparam vdd=$v" reset]
    dict set state $s vdd [expr {double($v)}]
}

# ---- figures of a trim sweep and of a drift, from numbers alone

proc ::mostrim::decide::sweep_figures {offsets} {
    for {set c -31} {$c <= 31} {incr c} {
        if {![dict exists $offsets $c]} { error "sweep_figures: no offset at code $c" }
        if {![::mostrim::offset::IsNumber [dict get $offsets $c]]} {
            error "sweep_figures: offset at code $c is not a number: '[dict get $offsets $c]'"
        }
    }
    set o0 [dict get $offsets 0]
    set step -1.0
    set at ""
    for {set c -31} {$c < 31} {incr c} {
        set d [expr {abs([dict get $offsets [expr {$c + 1}]] - [dict get $offsets $c])}]
        if {$d > $step} { set step $d; set at $c }
    }
    dict create \
        range_positive_mv [expr {[dict get $offsets 31] - $o0}] \
        range_negative_mv [expr {$o0 - [dict get $offsets -31]}] \
        step_max_mv $step step_max_code $at \
        lsb_mv [expr {([dict get $offsets 31] - [dict get $offsets -31]) / 62.0}]
}

proc ::mostrim::decide::shift_max {ref others} {
    if {![llength $others]} { error "shift_max: nothing to compare" }
    set m -1.0
    foreach v [concat [list $ref] $others] {
        if {![::mostrim::offset::IsNumber $v]} { error "shift_max: not a number: '$v'" }
    }
    foreach v $others { set m [expr {max($m, abs($v - $ref))}] }
    return $m
}
