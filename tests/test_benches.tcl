# ---------------------------------------------------------------------------
# test_benches.tcl  tests of the decision engine and its figures
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/lib/check.tcl
source benches/lib/decide.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mostrim_test_benches.[pid]]
file mkdir $scratch

proc synth {off vin} {
    if {$vin < $off} { return 1 }
    if {$vin > $off} { return 0 }
    return u
}
# a latch that leaves inputs within band of its flip unresolved
proc banded {off band vin} {
    if {abs($vin - $off) < $band} { return u }
    synth $off $vin
}

# ---------------------------------------------------------------- sweep figures
proc ramp {lsb {dip 0} {at 15}} {
    set d [dict create]
    for {set c -31} {$c <= 31} {incr c} { dict set d $c [expr {$lsb * $c}] }
    if {$dip != 0} {
        # the carry above code `at` falls short: codes beyond it lose `dip` (mirror below)
        for {set c [expr {$at + 1}]} {$c <= 31} {incr c} {
            dict set d $c [expr {[dict get $d $c] - $dip}]
            dict set d [expr {-$c}] [expr {[dict get $d [expr {-$c}]] + $dip}]
        }
    }
    return $d
}
check::case sweep_ramp {
    set f [::mostrim::decide::sweep_figures [ramp 2.0]]
    check::near [dict get $f range_positive_mv] 62.0 1e-9 "range +"
    check::near [dict get $f range_negative_mv] 62.0 1e-9 "range - is a magnitude"
    check::near [dict get $f step_max_mv] 2.0 1e-9 "step"
    check::near [dict get $f lsb_mv] 2.0 1e-9 "lsb"
}
check::case sweep_dip_both_sides {
    # a carry that falls 4 mV short: the step across it is 2 - 6 = -4 mV, so |step| = 4
    set d [ramp 2.0 6.0]
    set f [::mostrim::decide::sweep_figures $d]
    check::near [dict get $f step_max_mv] 4.0 1e-9 "largest |step| at the carry"
    check::that {[dict get $f step_max_code] == -16} "first carry met going up is -16 -> -15"
    check::near [dict get $f range_positive_mv] 56.0 1e-9 "range + with the shortfall"
    check::near [dict get $f range_negative_mv] 56.0 1e-9 "range - with the shortfall"
    # only the positive side short: the worst step is found there
    set d [ramp 2.0]
    dict set d 20 [expr {[dict get $d 20] + 3.5}]
    set f [::mostrim::decide::sweep_figures $d]
    check::near [dict get $f step_max_mv] 5.5 1e-9 "step into code 20"
    check::that {[dict get $f step_max_code] == 19} "step 19 -> 20"
    # and only the negative side
    set d [ramp 2.0]
    dict set d -20 [expr {[dict get $d -20] - 3.5}]
    set f [::mostrim::decide::sweep_figures $d]
    check::near [dict get $f step_max_mv] 5.5 1e-9 "step out of code -20"
    check::that {[dict get $f step_max_code] == -20} "step -20 -> -19"
}
check::case sweep_unequal_sides {
    # a stronger negative bank: the ranges differ, and are not swapped
    set d [dict create]
    for {set c -31} {$c <= 31} {incr c} { dict set d $c [expr {$c >= 0 ? 1.5 * $c : 2.5 * $c}] }
    dict set d 0 0.7
    set f [::mostrim::decide::sweep_figures $d]
    check::near [dict get $f range_positive_mv] [expr {46.5 - 0.7}] 1e-9 "range +"
    check::near [dict get $f range_negative_mv] [expr {0.7 + 77.5}] 1e-9 "range -"
    check::near [dict get $f lsb_mv] [expr {(46.5 + 77.5) / 62.0}] 1e-9 "lsb"
}
check::case sweep_rejects {
    set d [ramp 2.0]
    dict unset d 7
    check::fails {::mostrim::decide::sweep_figures $d} "*no offset at code 7*"
    set d [ramp 2.0]
    dict set d -31 nan
    check::fails {::mostrim::decide::sweep_figures $d} "*not a number*"
    check::fails {::mostrim::decide::sweep_figures {}} "*no offset*"
}

# ---------------------------------------------------------------- shift
check::case shift_both_orders {
    check::near [::mostrim::decide::shift_max 1.0 {3.0 -2.5}] 3.5 1e-12 "larger shift second"
    check::near [::mostrim::decide::shift_max 1.0 {-2.5 3.0}] 3.5 1e-12 "larger shift first"
    check::near [::mostrim::decide::shift_max -1.0 {2.5 -3.0}] 3.5 1e-12 "a shift, not an offset"
    check::near [::mostrim::decide::shift_max 2.0 {2.0 2.0}] 0.0 1e-12 "no shift"
    check::fails {::mostrim::decide::shift_max 1.0 {}} "*nothing*"
    check::fails {::mostrim::decide::shift_max 1.0 {2.0 x}} "*not a number*"
    check::fails {::mostrim::decide::shift_max {} {2.0}} "*not a number*"
}

# ---------------------------------------------------------------- bracket
check::case bracket_inside {
    set r [::mostrim::decide::bracket {synth 3.21} 3.0 -below 0.4 -above 0.4]
    check::near [dict get $r offset_mv] 3.21 0.1 "flip inside the first bracket"
    check::that {[dict get $r widened] == 0} "not widened"
    check::that {[dict get $r decisions] <= 6} "a 0.8 mV bracket costs at most 6 decisions"
}
check::case bracket_widens_both_ways {
    foreach {off guess n} {7.0 3.0 2  -1.2 3.0 2  60.0 -40.0 4  -150.0 150.0 5} {
        set r [::mostrim::decide::bracket [list synth $off] $guess -below 0.4 -above 0.4]
        check::near [dict get $r offset_mv] $off 0.1 "flip $off from guess $guess"
        check::that {[dict get $r widened] == $n} "widened [dict get $r widened] times, $n expected"
    }
}
check::case bracket_unresolved_end {
    # the guess sits in the unresolved band: the bracket widens past it
    set r [::mostrim::decide::bracket {banded 5.0 0.5} 5.2 -below 0.4 -above 0.4]
    check::that {[dict get $r widened] == 1} "widened once"
    check::that {abs([dict get $r offset_mv] - 5.0) < 0.5} "flip within the band"
}
check::case bracket_rejects {
    check::fails {::mostrim::decide::bracket {synth 250.0} 0.0} "*ends do not decide opposite*"
    check::fails {::mostrim::decide::bracket {synth 0.0} 0.0 -below 0} "*-below*"
    check::fails {::mostrim::decide::bracket {synth 0.0} x} "*guess*"
    check::fails {::mostrim::decide::bracket {synth 0.0} 0.0 -wide 3} "*unknown option*"
    check::fails {::mostrim::decide::bracket {apply {v {return 2}}} 0.0} "*not 1, 0 or u*"
}

# ---------------------------------------------------------------- levels
check::case levels_signs {
    set z [::mostrim::sar::code_to_legs 0]
    set l [::mostrim::decide::Levels $z 1 5.0]
    check::near [dict get $l vsl] 0 0 "vin > 0: BL0 held"
    check::near [dict get $l vslb] 5.0 1e-9 "vin > 0: BLB0 lowered by 5 mV"
    set l [::mostrim::decide::Levels $z 1 -7.5]
    check::near [dict get $l vsl] 7.5 1e-9 "vin < 0: BL0 lowered by 7.5 mV"
    check::near [dict get $l vslb] 0 0 "vin < 0: BLB0 held"
    check::that {[dict get $l vpch] == 1} "offset mode: precharge released"
    set l [::mostrim::decide::Levels $z 0 12.0]
    check::that {[dict get $l vpch] == 0} "search mode: precharge held on"
    check::near [dict get $l vsl] 0 0 "search mode: no split"
    check::near [dict get $l vslb] 0 0 "search mode: no split"
}
check::case levels_code_bits {
    set l [::mostrim::decide::Levels [::mostrim::sar::code_to_legs 5] 1 0]
    foreach {k v} {vtl4 0 vtl3 0 vtl2 1 vtl1 0 vtl0 1 vtr4 0 vtr0 0 vhl 0 vhr 0} {
        check::that {[dict get $l $k] == $v} "code +5: $k"
    }
    set l [::mostrim::decide::Levels [::mostrim::sar::code_to_legs -18] 1 0]
    foreach {k v} {vtl4 0 vtl1 0 vtr4 1 vtr3 0 vtr2 0 vtr1 1 vtr0 0} {
        check::that {[dict get $l $k] == $v} "code -18: $k"
    }
    set l [::mostrim::decide::Levels [::mostrim::sar::decode 1 0 16] 0 0]
    check::that {[dict get $l vhr] == 1} "search, sign 0: half leg on the right"
    check::that {[dict get $l vhl] == 0} "search, sign 0: left half leg off"
    check::fails {::mostrim::decide::Levels {tl 32 tr 0 hl 0 hr 0} 1 0} "*tl = '32'*"
    check::fails {::mostrim::decide::Levels {tl 0 tr 0 hl 0} 1 0} "*lack hr*"
}
check::case alters_only_what_changes {
    set z [::mostrim::sar::code_to_legs 0]
    set old [::mostrim::decide::Levels $z 1 5.0]
    set new [::mostrim::decide::Levels [::mostrim::sar::code_to_legs 1] 1 -3.0]
    set c [::mostrim::decide::Alters $old $new 1.62]
    check::that {"alter vtl0 dc=1.62" in $c} "bit 0 set at the supply: $c"
    check::that {"alter vsl dc=1.617" in $c} "BL0 lowered by 3 mV: $c"
    check::that {"alter vslb dc=1.62" in $c} "BLB0 back at the supply: $c"
    check::that {[llength $c] == 3} "nothing else altered: $c"
    set c [::mostrim::decide::Alters $new [::mostrim::decide::Levels [::mostrim::sar::code_to_legs 1] 0 0] 1.8]
    check::that {[llength [lsearch -all -inline $c "alter @vpch*"]] == 1} "search mode alters PCH_B: $c"
    check::that {[string first {= [ 0 0 } [lsearch -inline $c "alter @vpch*"]] > 0} \
        "search mode: PCH_B low between precharges too: $c"
}

# ---------------------------------------------------------------- memory
# a latch whose flip sits h above off after a 1 and h below it after a 0
proc hyst {off h after vin} {
    set f [expr {$after ? $off + $h : $off - $h}]
    synth $f $vin
}
check::case memory_of_a_hysteretic_latch {
    foreach {off h} {3.0 0.8  -12.4 0.15  40.0 2.5} {
        set m [::mostrim::decide::memory_of [list hyst $off $h] $off -below 1 -above 1]
        check::near [dict get $m memory_mv] [expr {2 * $h}] 0.1 "memory of off $off, h $h"
        check::near [dict get $m centre] $off 0.1 "centre of off $off, h $h"
        check::near [dict get $m after1] [expr {$off + $h}] 0.1 "after a 1"
        check::near [dict get $m after0] [expr {$off - $h}] 0.1 "after a 0, not swapped"
    }
    set m [::mostrim::decide::memory_of [list hyst 5.0 0] 5.0]
    check::near [dict get $m memory_mv] 0 0.1 "no memory"
}

# ---------------------------------------------------------------- on transistors (tt)
set hdr [file join $scratch header.spice]
set net [file join $scratch cells.spice]
proc write_inputs {seed} {
    global hdr net scratch
    ::mostrim::kitcells::header $hdr tt 1.8 27 $seed
    ::mostrim::kitcells::leaves $net
    ::mostrim::kitcells::spiceinit $scratch
}

check::case transistors_signs_nominal {
    write_inputs 0
    set s [::mostrim::decide::open [file join $::scratch nominal] -header $::hdr -netlist $::net]
    set z [::mostrim::sar::code_to_legs 0]
    check::that {[::mostrim::decide::offset $s $z 20] eq "0"} "code 0, DL 20 mV above DLB: S stays high (0)"
    check::that {[::mostrim::decide::offset $s $z -20] eq "1"} "code 0, DL 20 mV below DLB: S falls (1)"
    # code +31 (TL legs on S) moves the flip point positive, beyond +20 mV; -31 negative
    check::that {[::mostrim::decide::offset $s [::mostrim::sar::code_to_legs 31] 20] eq "1"} \
        "code +31: flip above +20 mV"
    check::that {[::mostrim::decide::offset $s [::mostrim::sar::code_to_legs -31] -20] eq "0"} \
        "code -31: flip below -20 mV"
    # search mode with legs on one side only: TL pulls S down, so S falls
    check::that {[::mostrim::decide::search $s [::mostrim::sar::code_to_legs 4]] eq "1"} "search, TL = 4: S falls"
    check::that {[::mostrim::decide::search $s [::mostrim::sar::code_to_legs -4]] eq "0"} "search, TR = 4: SB falls"
    check::that {[::mostrim::decide::count $s] == 6} "six decisions counted"
    ::mostrim::decide::close $s
}
check::case transistors_temperature_guard {
    set s [::mostrim::decide::open [file join $::scratch temp] -header $::hdr -netlist $::net]
    ::mostrim::decide::temp $s 125
    set z [::mostrim::sar::code_to_legs 0]
    check::that {[::mostrim::decide::offset $s $z 20] eq "0"} "a decision at 125 C"
    # a reset restores the header's .temp: the next transient must refuse to run at 27 C
    ::mostrim::ngspice::run $s {reset}
    ::mostrim::decide::vdd $s 1.8
    check::fails {::mostrim::decide::offset $s $z 20} "*ran at 27*not 125*"
    ::mostrim::decide::close $s
}
check::case transistors_errors {
    # a netlist without the sense amplifier fails at load, never as a decision
    set bad [file join $::scratch bad.spice]
    set i [open $::net]; set t [read $i]; close $i
    regsub {\.subckt mostrim_sa .*?\.ends} $t {} t
    set o [open $bad w]; puts $o $t; close $o
    check::fails {::mostrim::decide::open [file join $::scratch bad] -header $::hdr -netlist $bad} "*unknown subckt*"
    check::fails {::mostrim::decide::open [file join $::scratch bad] -header $::hdr -netlist /nonexistent.spice} "*cannot read*"
    set h [file join $::scratch novdd.spice]
    set o [open $h w]; puts $o ".temp 27"; close $o
    check::fails {::mostrim::decide::open [file join $::scratch bad] -header $h -netlist $::net} "*no .param vdd*"
}
# One mismatch sample (seed 1, raw offset beyond half an LSB): the search drives the code against the raw offset and
# leaves a residual within about half an LSB (the first leg's weight is about 2 mV at tt).
check::case transistors_sar_sample {
    write_inputs 1
    set s [::mostrim::decide::open [file join $::scratch sample] -header $::hdr -netlist $::net]
    set raw [dict get [::mostrim::decide::near $s [::mostrim::sar::code_to_legs 0] 0.0 -below 8 -above 8] offset_mv]
    check::that {abs($raw) > 1.2} "seed 1 has a raw offset beyond half an LSB ($raw)"
    set cal [::mostrim::decide::sar $s]
    set code [dict get $cal code]
    check::that {$code != 0 && ($code > 0) == ($raw < 0)} "code $code against raw $raw mV"
    set res [dict get [::mostrim::decide::near $s [::mostrim::sar::code_to_legs $code] 0.0] offset_mv]
    check::that {abs($res) <= 1.2} "residual $res mV within about half an LSB"
    check::that {abs($res) < abs($raw)} "residual below raw"
    ::mostrim::decide::close $s
}

file delete -force $scratch
check::finish
