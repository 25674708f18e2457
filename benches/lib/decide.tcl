# decide.tcl -- one offset decision of the sense amplifier on transistors, for the
# cal, trim and drift benches. One ngspice pipe session (ngspice.tcl) on one deck, loaded
# once: a mismatch sample stays one circuit while the code, the split, the mode and the
# supply change by `alter` of the deck's sources and the temperature by `option temp`
# (no reset: a reset re-parses the deck, costs more than a transient, and restores the
# header's .temp). Each transient's reported temperature is checked.
#
# The deck instantiates mostrim_column as cells/mostrim_column.spice defines it: every WL
# low, WE0 = WE1 = 0, D = 0, SEL0_B = 0 (pair 0 selected), SEL1_B = 1. PCH_B and SAE come
# through sky130_fd_sc_hd__buf_4, TL*, TR*, HL and HR through buf_2, from sources with
# 50 ps edges. The split source holds one bitline at vdd and lowers the other by |vin|,
# each through 2 kOhm (positive vin: DL above DLB, so BLB0 is lowered).
#   offset mode: PCH_B low 0..1 ns, then high; S/SB settle on the split for 1.5 ns;
#                SAE crosses VDD/2 at its pin at 2.61 ns (tt; 2.73 ss_cold, 2.59 ff_hot).
#   search mode: PCH_B low throughout, vin = 0 (calibration: inputs at the precharge level).
# Q - QB is read at 7.0 ns, about 4.4 ns after SAE: the calibration takes its decision
# up to a half cycle (5 ns) after SAE. Read 1.5 ns after SAE, inputs within about +-3 mV
# of the flip (tt, nominal die) were still unresolved, too wide for a 0.1 mV bisection;
# read at 7.0 ns that band is under 0.01 mV at tt and under 0.2 mV at fs_hot and sf_cold
# (code 0), and 1.3..2.9 mV wide at ss_cold (every code), where it limits the offset.
# A decision is 1 when Q is high (S fell: the latch read DL below DLB), 0 when QB is high,
# u when they are less than VDD/2 apart at the read (offset::classify).
#
#   set s [::mostrim::decide::open DIR ?-header F? ?-netlist F? ?-timeout MS?]
#   ::mostrim::decide::offset $s LEGS VIN_MV     -> 1 | 0 | u   (offset mode)
#   ::mostrim::decide::search $s LEGS            -> 1 | 0 | u   (search mode)
#   ::mostrim::decide::bisect $s LEGS ?bisect options?   -> offset::bisect's dict
#   ::mostrim::decide::near $s LEGS GUESS_MV ?-below mV? ?-above mV? ?-resolution mV?
#       bisection over GUESS-below .. GUESS+above; when the ends do not decide opposite,
#       the bracket widens (x4 a side) up to -200..200 mV and the bisection is redone
#       (bracket, below, with this session's decisions)
#   ::mostrim::decide::sar $s                    -> sar::search's dict, on this session
#   ::mostrim::decide::temp $s T ; ::mostrim::decide::vdd $s V ; ::mostrim::decide::count $s
#   ::mostrim::decide::close $s
# LEGS is a dict {tl 0..31 tr 0..31 hl 0|1 hr 0|1}, as sar.tcl's decode gives it.
# Any ngspice error, failed measure or unparsed value is an error, never a decision.
#
# Pure helpers, with no simulator (tested in tests/test_benches.tcl):
#   ::mostrim::decide::bracket DECIDE GUESS_MV ?options?   -> as near, DECIDE vin -> 1|0|u
#   ::mostrim::decide::Levels LEGS MODE VIN_MV VDD          -> dict source -> volts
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
    # Q - QB is read at 7.0 ns, about 4.4 ns after SAE crosses VDD/2 at its pin, as the
    # calibration takes a decision: SAE is high for a half cycle (5 ns) and the output
    # latch holds the decision to the next rising edge
    variable t_read 7.0
    # largest transient step (ns): the step is set by reltol, not by this bound
    variable t_max 0.5
    variable bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
}
unset _here

proc ::mostrim::decide::deck {path header netlist} {
    variable root
    variable bits
    set kit [::mostrim::kitcells::write {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nand2_1} \
        [file join [file dirname $path] kitcells.spice]]
    set t "* Mostrim offset decision (written by benches/lib/decide.tcl)\n"
    append t ".include $header\n.include $netlist\n"
    append t ".include [file join $root cells mostrim_column.spice]\n.include $kit\n"
    append t "VDD vdd 0 {vdd}\n"
    # PCH_B: precharge on 0..1 ns, then off (offset mode; search mode alters the last level to 0)
    append t "Vpch pch_s 0 pwl(0 0 1n 0 1.05n {vdd})\n"
    append t "Xbpch pch_s 0 0 vdd vdd pch_a sky130_fd_sc_hd__buf_4\n"
    # SAE: the source rises at 2.40 ns; VDD/2 at the pin at 2.61 ns (tt)
    append t "Vsae sae_s 0 pwl(0 0 2.4n 0 2.45n {vdd})\n"
    append t "Xbsae sae_s 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4\n"
    # the code's pins, each a level altered between decisions
    foreach b $bits {
        append t "V$b ${b}_s 0 0\nXb$b ${b}_s 0 0 vdd vdd ${b}_a sky130_fd_sc_hd__buf_2\n"
    }
    # the split: one bitline held at vdd, the other lowered by |vin|, each through 2 kOhm
    # (the source resistance of the bench's split); BL0 and BLB0 are the column's own
    # nets, reached by their flattened names
    append t "Vsl sl 0 {vdd}\nRsl sl xcol.bl0 2k\n"
    append t "Vslb slb 0 {vdd}\nRslb slb xcol.blb0 2k\n"
    # rows idle, no write, D = 0, pair 0 selected (SEL0_B = 0, SEL1_B = 1): static levels
    set wl [lrepeat 16 0]
    append t "Xcol [join $wl] pch_a 0 vdd 0 0 0 sae_a [join [lmap b $bits {set b ${b}_a}]] sa_q sa_qb vdd 0 mostrim_column\n"
    # the output latch's next stage, as in the column bench
    append t "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    # latches start from a known state: the output latch, and the cells (alternate data)
    set ic [list v(sa_q)=0]
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            lappend ic "v(xcol.xc${c}r$r.[expr {($r + $c) % 2 ? "qb" : "q"}])=0"
        }
    }
    append t ".ic [join $ic]\n"
    # reltol 1e-5: node tolerance of 18 uV at 1.8 V, so that a 0.1 mV flip is the
    # latch's and not the solver's (the flip of code 31 at tt, against reltol 1e-6:
    # 0.4..3.0 mV off at 1e-3, 0.6..0.8 mV at 1e-4, 0.1..0.14 mV at 1e-5, for steps
    # bounded at 0.05..0.5 ns); no operating-point listing; keep only Q and QB
    # KLU: the same answers as the default sparse solver here, about 20 % sooner
    append t ".options noinit reltol=1e-5 klu\n.save v(xcol.q) v(xcol.qb)\n.end\n"
    set f [::open $path w]; puts -nonewline $f $t; ::close $f
    return $path
}

proc ::mostrim::decide::open {dir args} {
    variable state
    variable bits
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
    # the supply and the temperature are the header's
    set f [::open [dict get $o -header]]; set h [read $f]; ::close $f
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $h -> vdd]} {
        error "decide::open: no .param vdd in [dict get $o -header]"
    }
    if {![regexp -line {^\.temp\s+([0-9.eE+-]+)\s*$} $h -> temp]} {
        error "decide::open: no .temp in [dict get $o -header]"
    }
    file mkdir $dir
    set deck [deck [file join $dir decide.cir] [dict get $o -header] [dict get $o -netlist]]
    set s [::mostrim::ngspice::open $deck -log [file join $dir decide.log] -timeout [dict get $o -timeout]]
    # the sources' levels as the deck sets them
    set applied [dict create vdd $vdd vsae $vdd vpch $vdd vsl $vdd vslb $vdd]
    foreach b $bits { dict set applied v$b 0 }
    dict set state $s [dict create applied $applied vdd [expr {double($vdd)}] \
        temp [expr {double($temp)}] count 0]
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

# The levels (V) of the code's sources from a legs dict, at supply vdd.
proc ::mostrim::decide::LegLevels {legs vdd} {
    foreach k {tl tr hl hr} {
        if {![dict exists $legs $k]} { error "decide: legs lack $k: $legs" }
    }
    dict with legs {}
    foreach {n v max} [list tl $tl 31 tr $tr 31 hl $hl 1 hr $hr 1] {
        if {![string is integer -strict $v] || $v < 0 || $v > $max} {
            error "decide: $n = '$v', 0..$max expected"
        }
    }
    set p [dict create vhl [expr {$hl * $vdd}] vhr [expr {$hr * $vdd}]]
    for {set i 4} {$i >= 0} {incr i -1} {
        dict set p vtl$i [expr {(($tl >> $i) & 1) * $vdd}]
        dict set p vtr$i [expr {(($tr >> $i) & 1) * $vdd}]
    }
    return $p
}

# Every source of the deck at supply vdd: the code, the mode (1 offset, 0 search) and
# the split vin_mv (positive: DL above DLB, so BLB0 is the lowered line).
proc ::mostrim::decide::Levels {legs mode vin_mv vdd} {
    set v [dict merge [LegLevels $legs $vdd] [dict create vdd $vdd vsae $vdd \
        vpch [expr {$mode * $vdd}] \
        vsl [expr {$vdd - max(-$vin_mv, 0) * 1e-3}] \
        vslb [expr {$vdd - max($vin_mv, 0) * 1e-3}]]]
    dict map {k x} $v { format %.7g $x }
}

# Sources are changed by alter, between transients of one circuit: no re-parse, so the
# mismatch sample stays the same circuit. One transient; returns 1, 0 or u.
proc ::mostrim::decide::Decide {s want} {
    variable state
    variable t_read
    set cur [dict get $state $s applied]
    set cmds {}
    dict for {k v} $want {
        if {![dict exists $cur $k]} { error "decide: no source $k" }
        if {[dict get $cur $k] == $v} continue
        switch -- $k {
            vpch { lappend cmds "alter @vpch\[pwl\] = \[ 0 0 1n 0 1.05n $v \]" }
            vsae { lappend cmds "alter @vsae\[pwl\] = \[ 0 0 2.4n 0 2.45n $v \]" }
            default { lappend cmds "alter $k dc=$v" }
        }
    }
    variable t_max
    lappend cmds "tran 10p [expr {$t_read + 0.05}]n 0 ${t_max}n" \
        "meas tran vq find v(xcol.q) at=${t_read}n" "meas tran vqb find v(xcol.qb) at=${t_read}n" \
        "destroy all"
    set text [::mostrim::ngspice::run $s $cmds]
    dict set state $s applied [dict merge $cur $want]
    # the temperature ngspice ran at must be the one asked for
    if {![regexp {Doing analysis at TEMP = ([-0-9.eE+]+)} $text -> t]} {
        error "decide: no temperature in the transient's output"
    }
    if {abs($t - [dict get $state $s temp]) > 1e-6} {
        error "decide: transient ran at $t C, not [dict get $state $s temp] C"
    }
    set d [::mostrim::ngspice::figures $text {vq vqb}]
    dict set state $s count [expr {[dict get $state $s count] + 1}]
    return [::mostrim::offset::classify [dict get $d vq] [dict get $d vqb] [dict get $state $s vdd]]
}

proc ::mostrim::decide::offset {s legs vin_mv} {
    variable state
    if {![::mostrim::offset::IsNumber $vin_mv]} { error "decide: vin_mv = '$vin_mv'" }
    Decide $s [Levels $legs 1 $vin_mv [dict get $state $s vdd]]
}

proc ::mostrim::decide::search {s legs} {
    variable state
    Decide $s [Levels $legs 0 0 [dict get $state $s vdd]]
}

proc ::mostrim::decide::bisect {s legs args} {
    ::mostrim::offset::bisect [list ::mostrim::decide::offset $s $legs] {*}$args
}

# Bisection (offset::bisect) in a bracket around a guess; a bracket whose ends decide
# alike, or one of them unresolved, is widened four times a side and the bisection redone,
# up to -200..200 mV. DECIDE is called as {*}$decide vin_mv. Adds lo, hi and widened.
proc ::mostrim::decide::bracket {decide guess args} {
    set o [dict create -below 2.0 -above 2.0 -resolution 0.1]
    if {[llength $args] % 2} { error "decide::bracket: option without a value" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "decide::bracket: unknown option \"$k\"" }
        if {![::mostrim::offset::IsNumber $v] || $v <= 0} { error "decide::bracket: $k = '$v'" }
        dict set o $k $v
    }
    if {![::mostrim::offset::IsNumber $guess]} { error "decide::bracket: guess = '$guess'" }
    set below [dict get $o -below]
    set above [dict get $o -above]
    set widened 0
    while 1 {
        set lo [expr {max(-200.0, min(200.0, $guess) - $below)}]
        set hi [expr {min(200.0, max(-200.0, $guess) + $above)}]
        if {[catch {::mostrim::offset::bisect $decide -lo $lo -hi $hi \
                -resolution [dict get $o -resolution]} r opt]} {
            if {![string match "*ends do not decide opposite*" $r]
                    && ![string match "*unresolved at an end*" $r]} {
                return -options $opt $r
            }
            if {$lo <= -200.0 && $hi >= 200.0} { return -options $opt $r }
            set below [expr {4 * $below}]
            set above [expr {4 * $above}]
            incr widened
            continue
        }
        return [dict merge $r [dict create lo $lo hi $hi widened $widened]]
    }
}

proc ::mostrim::decide::near {s legs guess args} {
    bracket [list ::mostrim::decide::offset $s $legs] $guess {*}$args
}

proc ::mostrim::decide::sar {s} {
    ::mostrim::sar::search [list ::mostrim::decide::search $s]
}

# Temperature: option temp acts on the next analysis (a reset would restore the header's
# .temp); each transient's reported temperature is checked against it.
proc ::mostrim::decide::temp {s t} {
    variable state
    if {![::mostrim::offset::IsNumber $t]} { error "decide::temp: '$t'" }
    ::mostrim::ngspice::run $s [list "option temp=$t"]
    dict set state $s temp [expr {double($t)}]
}

# Supply: every source of the deck follows it at the next decision (alter, no re-parse).
proc ::mostrim::decide::vdd {s v} {
    variable state
    if {![::mostrim::offset::IsNumber $v] || $v <= 0} { error "decide::vdd: '$v'" }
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
