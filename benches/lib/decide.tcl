# ---------------------------------------------------------------------------
# decide.tcl  offset decisions of the sense core, clocked as in use
# ---------------------------------------------------------------------------

set _here [file dirname [file normalize [info script]]]
source [file join $_here ngspice.tcl]
source [file join $_here offset.tcl]
source [file join $_here sar.tcl]
source [file join $_here kitcells.tcl]

namespace eval ::mostrim::decide {
    variable root [file dirname [file dirname $::_here]]
    variable state [dict create]

    # cycle of the 100 MHz clock (ns); the rising edge opens a cycle at 0
    variable period   10.0
    # precharge (PCH_B low) in the first part of an offset cycle
    variable pch_on   0.2
    variable pch_off  3.0
    # SAE high in the second half, as mostrim_cal fires it; falls at the next rising edge
    variable sae_on   5.0
    # code and split change here, during the precharge; the pause comes before it
    variable t_change 0.3
    variable t_pause  0.1
    variable edge     0.05
    # largest transient step (ns)
    variable t_max    0.5
    # one transient runs at most this long (ns); a new one starts after it
    variable t_stop   100000
    variable bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
    # split source: one bitline held at vdd, the other lowered, each through 2 kOhm
    variable r_split 2k
    # each bitline of the sense core carries its sixteen cells' access-device drains
    # (about 0.5 fF each) and its 8 fF of wire
    variable c_bitline 16f
    # a forced decision before a probe: the bisection's ends
    variable force_mv 200.0
}
unset _here

# ---- deck

proc ::mostrim::decide::deck {path header netlist reltol} {
    variable root
    variable bits
    variable r_split
    variable c_bitline
    variable period
    variable pch_on
    variable pch_off
    variable sae_on
    variable edge
    set kit [::mostrim::kitcells::write {sky130_fd_sc_hd__buf_4
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__dlygate4sd1_1} \
        [file join [file dirname $path] kitcells.spice]]
    set t "* Mostrim offset decisions (written by benches/lib/decide.tcl)\n"
    append t ".include $header\n.include $netlist\n"
    append t ".include [file join $root cells mostrim_column.spice]\n.include $kit\n"

    # sense core first, as in the column: the same draws under one seed
    append t "Xdut bl0 blb0 bl1 blb1 pch_a 0 vdd sae_a [join [lmap b $bits {set b ${b}_a}]]\
 sa_q sa_qb vdd 0 mostrim_sense\n"
    foreach n {bl0 blb0 bl1 blb1} { append t "Cb$n $n 0 $c_bitline\n" }
    append t "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    append t "VDD vdd 0 {vdd}\n"

    # drivers as the logic's: kit buffers from sources with real edges. SAE and PCH_B are
    # periodic, so their edges are the transient's breakpoints; the code and the split
    # are levels, altered at a pause inside the precharge.
    append t "Vpch pch_s 0 pulse({vdd} 0 ${pch_on}n ${edge}n ${edge}n [expr {$pch_off - $pch_on - $edge}]n ${period}n)\n"
    append t "Xbpch pch_s 0 0 vdd vdd pch_a sky130_fd_sc_hd__buf_4\n"
    append t "Vsae sae_s 0 pulse(0 {vdd} ${sae_on}n ${edge}n ${edge}n [expr {$period - $sae_on - $edge}]n ${period}n)\n"
    append t "Xbsae sae_s 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4\n"
    # code levels through 1 kOhm, a logic output's impedance: the trim's own leg drivers
    # load them, and a kit buffer each would double the equations of a decision
    foreach b $bits {
        append t "V$b ${b}_s 0 dc 0\nR$b ${b}_s ${b}_a 1k\n"
    }
    append t "Vsl sl 0 dc {vdd}\nRsl sl bl0 $r_split\n"
    append t "Vslb slb 0 dc {vdd}\nRslb slb blb0 $r_split\n"

    # reltol 1e-4: flips at codes 0 and 31 within 0.13 mV of reltol 1e-5's (tt, sample 7)
    append t ".options noinit reltol=$reltol klu\n.save v(sa_q) v(sa_qb)\n.end\n"
    set f [::open $path w]; puts -nonewline $f $t; ::close $f
    return $path
}

# ---- session

proc ::mostrim::decide::open {dir args} {
    variable state
    variable bits
    set o [dict create -header "" -netlist "" -timeout 120000 -reltol 1e-4]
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
    set f [::open [dict get $o -header]]; set h [read $f]; ::close $f
    if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $h -> vdd]} {
        error "decide::open: no .param vdd in [dict get $o -header]"
    }
    if {![regexp -line {^\.temp\s+([0-9.eE+-]+)\s*$} $h -> temp]} {
        error "decide::open: no .temp in [dict get $o -header]"
    }
    file mkdir $dir
    set deck [deck [file join $dir decide.cir] [dict get $o -header] [dict get $o -netlist] \
        [dict get $o -reltol]]
    set s [::mostrim::ngspice::open $deck -log [file join $dir decide.log] \
        -timeout [dict get $o -timeout] -stops 1]
    set levels [dict create vsl 0.0 vslb 0.0 vpch 1]
    foreach b $bits { dict set levels v$b 0 }
    dict set state $s [dict create vdd [expr {double($vdd)}] temp [expr {double($temp)}] \
        count 0 cycle 0 running 0 levels $levels pch_level 1 cycles 0]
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

proc ::mostrim::decide::cycles {s} {
    variable state
    dict get $state $s cycles
}

# ---- levels

# The code's levels (0 or 1) from a legs dict.
proc ::mostrim::decide::LegLevels {legs} {
    foreach k {tl tr hl hr} {
        if {![dict exists $legs $k]} { error "decide: legs lack $k: $legs" }
    }
    dict with legs {}
    foreach {n v max} [list tl $tl 31 tr $tr 31 hl $hl 1 hr $hr 1] {
        if {![string is integer -strict $v] || $v < 0 || $v > $max} {
            error "decide: $n = '$v', 0..$max expected"
        }
    }
    set p [dict create vhl $hl vhr $hr]
    for {set i 4} {$i >= 0} {incr i -1} {
        dict set p vtl$i [expr {($tl >> $i) & 1}]
        dict set p vtr$i [expr {($tr >> $i) & 1}]
    }
    return $p
}

# One cycle's wanted levels: code bits 0/1, the split (mV lowered on each bitline) and the
# precharge mode (1 offset: released before SAE; 0 search: held on). Positive vin_mv puts
# DL above DLB, so BLB0 is the lowered line.
proc ::mostrim::decide::Levels {legs mode vin_mv} {
    dict merge [LegLevels $legs] [dict create \
        vpch $mode \
        vsl [expr {$mode ? max(-$vin_mv, 0.0) : 0.0}] \
        vslb [expr {$mode ? max($vin_mv, 0.0) : 0.0}]]
}

# The alter commands that take the sources from the levels old to new.
proc ::mostrim::decide::Alters {old new vdd} {
    variable period
    variable pch_on
    variable pch_off
    variable edge
    set cmds {}
    dict for {key v} $new {
        if {[dict exists $old $key] && [dict get $old $key] == $v} continue
        switch -glob -- $key {
            vpch {
                # offset: high between precharges; search: low throughout
                set high [expr {$v ? $vdd : 0}]
                lappend cmds "alter @vpch\[pulse\] = \[ $high 0 ${pch_on}n ${edge}n ${edge}n\
                    [expr {$pch_off - $pch_on - $edge}]n ${period}n \]"
            }
            vsl - vslb { lappend cmds "alter $key dc=[format %.7g [expr {$vdd - $v * 1e-3}]]" }
            default    { lappend cmds "alter $key dc=[format %.7g [expr {$v * $vdd}]]" }
        }
    }
    return $cmds
}

# One cycle with the wanted levels. They are applied at a pause inside the cycle's
# precharge (both modes hold PCH_B low there), and the decision is read from the output
# latch at the rising edge that closes the cycle. A new transient starts at the first
# cycle, after a change of temperature or supply, and when the last one runs out.
proc ::mostrim::decide::Cycle {s new} {
    variable state
    variable period
    variable t_pause
    variable t_change
    variable t_max
    variable t_stop
    set st [dict get $state $s]
    set vdd [dict get $st vdd]
    set k [dict get $st cycle]
    if {[dict get $st running] && ($k + 2) * $period > $t_stop} {
        ::mostrim::ngspice::run $s {{delete all}}
        dict set st running 0
    }
    if {![dict get $st running]} {
        # a new transient starts from an operating point: its first cycle is a decision
        # before the one that counts, and is not read
        set cmds [list "alter vdd dc=$vdd" {*}[Alters {} $new $vdd] \
            "stop when time > [format %.6f [expr {$period + $t_pause}]]n" \
            "tran 10p ${t_stop}n 0 ${t_max}n" {delete all}]
        set first [::mostrim::ngspice::run $s $cmds]
        if {![regexp {condition met: stop} $first]} { error "decide: the first cycle did not pause" }
        set k 1
        dict set st running 1
        dict set st levels $new
        dict set st cycles [expr {[dict get $st cycles] + 1}]
    }
    set T [expr {$k * $period}]
    set tend [expr {$T + $period}]
    set text [expr {[info exists first] ? $first : ""}]
    set alters [Alters [dict get $st levels] $new $vdd]
    set cmds {}
    if {[llength $alters]} {
        set tc [expr {$T + $t_change}]
        set r [::mostrim::ngspice::run $s [list "stop when time > [format %.6f $tc]n" resume \
            {let tlast = time[length(time)-1]} {print tlast} {delete all}]]
        append text $r
        set tl [dict get [::mostrim::ngspice::figures $r tlast] tlast]
        if {$tl * 1e9 > $tc + 0.2} { error "decide: paused at $tl s, not near [format %.3f $tc] ns" }
        set cmds $alters
    }
    lappend cmds "stop when time > [format %.6f [expr {$tend + $t_pause}]]n" resume
    lappend cmds "meas tran dq find v(sa_q) at=[format %.6f $tend]n" \
        "meas tran dqb find v(sa_qb) at=[format %.6f $tend]n" \
        {let tlast = time[length(time)-1]} {print tlast} {delete all}
    set r [::mostrim::ngspice::run $s $cmds]
    append text $r

    if {[regexp -all {condition met: stop} $text] < 1} {
        error "decide: the transient did not pause at the end of cycle $k"
    }
    set temps [regexp -all -inline {Doing analysis at TEMP = ([-0-9.eE+]+)} $text]
    if {![llength $temps]} { error "decide: no temperature in the transient's output" }
    foreach {- t} $temps {
        if {abs($t - [dict get $st temp]) > 1e-6} {
            error "decide: transient ran at $t C, not [dict get $st temp] C"
        }
    }
    set d [::mostrim::ngspice::figures $r {dq dqb tlast}]
    # the pause must come before the next cycle's precharge
    if {[dict get $d tlast] * 1e9 >= $tend + $t_change} {
        error "decide: paused at [dict get $d tlast] s, after the next cycle's changes"
    }
    dict set st running 1
    dict set st cycle [expr {$k + 1}]
    dict set st levels $new
    dict set st cycles [expr {[dict get $st cycles] + 1}]
    dict set state $s $st
    return [::mostrim::offset::classify [dict get $d dq] [dict get $d dqb] $vdd]
}

proc ::mostrim::decide::Counted {s r} {
    variable state
    dict set state $s count [expr {[dict get $state $s count] + 1}]
    return $r
}

# ---- decisions

# One offset decision at split vin_mv (positive: DL above DLB). With -after 1 or 0, the
# probe follows a forced decision of that value (the split at the bisection's end).
proc ::mostrim::decide::offset {s legs vin_mv args} {
    variable force_mv
    if {![::mostrim::offset::IsNumber $vin_mv]} { error "decide: vin_mv = '$vin_mv'" }
    set after ""
    foreach {k v} $args {
        if {$k ne "-after" || $v ni {1 0 ""}} { error "decide::offset: bad option $k $v" }
        set after $v
    }
    if {$after ne ""} {
        set f [Cycle $s [Levels $legs 1 [expr {$after ? -$force_mv : $force_mv}]]]
        if {$f ne $after} { error "decide: forced decision read $f, not $after" }
    }
    Counted $s [Cycle $s [Levels $legs 1 $vin_mv]]
}

# A calibration decision: precharge held on, no split.
proc ::mostrim::decide::search {s legs} {
    Counted $s [Cycle $s [Levels $legs 0 0.0]]
}

proc ::mostrim::decide::bisect {s legs args} {
    set after ""
    if {[dict exists $args -after]} { set after [dict get $args -after]; dict unset args -after }
    ::mostrim::offset::bisect [list ::mostrim::decide::Probe $s $legs $after] {*}$args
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

# -after 1|0 makes every probe follow a forced decision of that value.
proc ::mostrim::decide::near {s legs guess args} {
    set after ""
    if {[dict exists $args -after]} { set after [dict get $args -after]; dict unset args -after }
    bracket [list ::mostrim::decide::Probe $s $legs $after] $guess {*}$args
}

proc ::mostrim::decide::Probe {s legs after vin_mv} {
    offset $s $legs $vin_mv -after $after
}

# Decision memory: the flip after a forced 1 and after a forced 0, around a guess.
# Returns after1, after0, memory_mv (|after1 - after0|), centre, band_mv (the wider band).
proc ::mostrim::decide::memory {s legs guess args} {
    memory_of [list ::mostrim::decide::Probe $s $legs] $guess {*}$args
}

# The same from numbers alone: PROBE is called as {*}$probe AFTER vin_mv.
proc ::mostrim::decide::memory_of {probe guess args} {
    set r1 [bracket [concat $probe 1] $guess {*}$args]
    set r0 [bracket [concat $probe 0] $guess {*}$args]
    set a1 [dict get $r1 offset_mv]
    set a0 [dict get $r0 offset_mv]
    dict create after1 $a1 after0 $a0 memory_mv [expr {abs($a1 - $a0)}] \
        centre [expr {0.5 * ($a1 + $a0)}] \
        band_mv [expr {max([dict get $r1 band_mv], [dict get $r0 band_mv])}] \
        decisions [expr {[dict get $r1 decisions] + [dict get $r0 decisions]}]
}

proc ::mostrim::decide::sar {s} {
    ::mostrim::sar::search [list ::mostrim::decide::search $s]
}

# Temperature and supply act on the next transient: the running one ends here, and each
# transient's reported temperature is checked against the one asked for.
proc ::mostrim::decide::temp {s t} {
    variable state
    if {![::mostrim::offset::IsNumber $t]} { error "decide::temp: '$t'" }
    set cmds [list "option temp=$t"]
    if {[dict get $state $s running]} { set cmds [linsert $cmds 0 {delete all}] }
    ::mostrim::ngspice::run $s $cmds
    dict set state $s temp [expr {double($t)}]
    dict set state $s running 0
}

proc ::mostrim::decide::vdd {s v} {
    variable state
    if {![::mostrim::offset::IsNumber $v] || $v <= 0} { error "decide::vdd: '$v'" }
    dict set state $s vdd [expr {double($v)}]
    dict set state $s running 0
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
