# test_logic.tcl: tests of mostrim_cal, its decode table and benches/lib/sar.tcl.
# Run through tests/test_logic.sh. Builds go to build/logic/ (git-ignored).
#
#   decode_*      the committed table is the generator's output and follows the decode rule
#   sar_*         the Tcl search fails on a missing or malformed table and a bad decision
#   reset_*       tests/logic/tb_reset.sv: no unknown output bit, reset values, ownership
#   <latch name>  one row of tests/cases/latches.tsv: RTL (tests/logic/tb_latch.sv) and the
#                 Tcl search agree decision by decision and on the final code, which is the
#                 row's expected code (and the rounding rule for noiseless rows)
#   known_answer_* +-10.3 LSB: every trial code written out below, from the conventions
#   cal_cycles_*  cycles from reset release to cal_done: <= 48, and the RTL's 21
#   yosys_synth   read_slang and synth -top mostrim_cal, the ROM mapped to logic
# Prints "ok name" or "FAIL name: why" per case, the failed names again, then
# "N passed, N failed"; exits 1 if any failed.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set build build/logic
file mkdir $build

set passed 0
set failed {}
proc result {name ok {why ""}} {
    if {$ok} {
        incr ::passed
        puts "ok   $name"
    } else {
        lappend ::failed $name
        puts "FAIL $name: $why"
    }
}

# Runs a command under a time limit; returns {exit-status output}. A missing program or a
# time-out (124) is a non-zero status.
proc run {seconds args} {
    set rc [catch {exec timeout $seconds {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $rc $out]
}

# ---- the synthetic latch (rule in tests/cases/latches.tsv) -------------------------------
proc lean_result {off_m legs} {
    dict with legs {
        set lean [expr {$off_m + 1000 * ($tl - $tr) + 500 * ($hl - $hr)}]
    }
    expr {$lean > 0 ? "1" : ($lean < 0 ? "0" : "u")}
}
proc latch_decide {legs} {
    set r [lean_result $::off_m $legs]
    if {[dict exists $::mods $::k]} {
        switch [dict get $::mods $::k] {
            f { set r [expr {$r eq "1" ? "0" : "1"}] }
            u - h { set r u }
        }
    }
    incr ::k
    return $r
}
proc fixed_decide {value legs} { return $value }
proc tcl_search {off_m mods} {
    set ::off_m $off_m
    set ::mods $mods
    set ::k 0
    ::mostrim::sar::search latch_decide
}

# RTL run of one latch: returns {trace final cycles}, or raises an error naming the problem.
proc rtl_run {off_m mods} {
    set vec [dict create f [lrepeat 18 0] u [lrepeat 18 0] h [lrepeat 18 0]]
    dict for {k op} $mods { dict set vec $op [lreplace [dict get $vec $op] $k $k 1] }
    set plus {}
    foreach {op arg} {f flip u unres h high} {
        lappend plus +$arg=[join [lreverse [dict get $vec $op]] ""]
    }
    lassign [run 30 vvp -n $::build/tb_latch.vvp +off=$off_m {*}$plus] rc out
    set trace {}
    set final {}
    set errs {}
    set tb_errors ""
    foreach line [split $out \n] {
        if {[regexp {^dec (\d+) (\d+) (\d+) ([01]) ([01]) ([01uh])$} $line -> k tl tr hl hr r]} {
            if {$k != [llength $trace]} { error "decision $k out of order" }
            lappend trace [list $tl $tr $hl $hr [string map {h u} $r]]
        } elseif {[regexp {^done ([01]) (\d+) (\d+) (\d+) ([01]) ([01]) (\d+)$} $line \
                       -> sign mag tl tr hl hr cyc]} {
            set final [dict create sign $sign mag $mag tl $tl tr $tr hl $hl hr $hr]
        } elseif {[regexp {^tb_errors = (\d+)$} $line -> tb_errors]} {
        } elseif {[regexp {^error (.*)$} $line -> e]} {
            lappend errs $e
        } else {
            error "unparsed line '$line'"
        }
    }
    if {$rc != 0} { error "vvp exit $rc" }
    if {$tb_errors eq "" || $final eq ""} { error "no result from the bench" }
    if {$tb_errors != 0} { error "bench: [join $errs {; }]" }
    if {[llength $trace] != 18} { error "[llength $trace] decisions" }
    return [list $trace $final $cyc]
}

proc compare {rtl tcl} {
    lassign $rtl trace final
    set tt [dict get $tcl trace]
    for {set i 0} {$i < 18} {incr i} {
        if {[lindex $trace $i] ne [lindex $tt $i]} {
            return "decision $i: RTL {[lindex $trace $i]}, Tcl {[lindex $tt $i]}"
        }
    }
    foreach key {sign mag tl tr hl hr} {
        if {[dict get $final $key] != [dict get $tcl $key]} {
            return "final $key: RTL [dict get $final $key], Tcl [dict get $tcl $key]"
        }
    }
    return ""
}

proc main {} {
    global build

    # ---- decode table ----------------------------------------------------------------
    lassign [run 30 tclsh rtl/gen_decode.tcl -] rc gen
    set ok [expr {$rc == 0 && ![catch {
        set f [open rtl/mostrim_decode.mem r]; set mem [read $f]; close $f
    }] && [string trimright $gen \n] eq [string trimright $mem \n]}]
    result decode_table_current $ok "rtl/mostrim_decode.mem differs from gen_decode.tcl's output"

    if {[catch {source benches/lib/sar.tcl} e]} {
        result sar_load 0 $e
        return
    }
    set bad {}
    foreach search {0 1} { foreach sign {0 1} { for {set mag 0} {$mag < 32} {incr mag} {
        set want [dict create tl [expr {$sign ? 0 : $mag}] tr [expr {$sign ? $mag : 0}] \
                      hl [expr {$search && $sign}] hr [expr {$search && !$sign}]]
        set got [::mostrim::sar::decode $search $sign $mag]
        foreach key {tl tr hl hr} {
            if {[dict get $got $key] != [dict get $want $key]} { lappend bad "$search$sign/$mag" }
        }
    }}}
    result decode_rule [expr {$bad eq ""}] "rows [lsort -unique $bad]"

    # ---- sar.tcl error paths ---------------------------------------------------------
    set f [open rtl/mostrim_decode.mem r]
    set good [split [string trimright [read $f] \n] \n]
    close $f
    set variants [dict create \
        short [lrange $good 0 end-1] \
        width [lreplace $good end end "[lindex $good end]0"] \
        char  [lreplace $good 10 10 "00000000002x"] \
        empty {} \
        extra [concat $good [list 000000000000]]]
    dict for {name lines} $variants {
        set p $build/bad_$name.mem
        set f [open $p w]; puts $f [join $lines \n]; close $f
        result sar_malformed_$name [catch {::mostrim::sar::load $p}] "accepted"
    }
    result sar_missing_table [catch {::mostrim::sar::load $build/no_such.mem}] "accepted"
    ::mostrim::sar::load
    foreach {name value} {2 2 x x empty {} one_space { 1}} {
        set ok [expr {[catch {::mostrim::sar::search [list fixed_decide $value]} e]
                      && [string match "sar: decide returned*" $e]}]
        result sar_bad_decide_$name $ok "accepted '$value' ($e)"
    }
    set ok [expr {[::mostrim::sar::code_to_legs -7] eq {tl 0 tr 7 hl 0 hr 0}
                  && [::mostrim::sar::code_to_legs 5] eq {tl 5 tr 0 hl 0 hr 0}
                  && [::mostrim::sar::code_to_legs 0] eq {tl 0 tr 0 hl 0 hr 0}
                  && [catch {::mostrim::sar::code_to_legs 32}]
                  && [catch {::mostrim::sar::code_to_legs 1.5}]}]
    result sar_code_to_legs $ok "wrong legs or a bad code accepted"

    set cycles {}

    # ---- reset test ------------------------------------------------------------------
    lassign [run 60 iverilog -g2012 -o $build/tb_reset.vvp tests/logic/tb_reset.sv \
                 rtl/mostrim_cal.sv] rc out
    if {$rc != 0} {
        result reset_unknown_outputs 0 "iverilog: $out"
    } else {
        lassign [run 30 vvp -n $build/tb_reset.vvp] rc out
        set fig [dict create]
        set errs {}
        set other {}
        foreach line [split $out \n] {
            if {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
                dict set fig $key $value
            } elseif {[string match "error *" $line]} {
                lappend errs [string range $line 6 end]
            } else {
                lappend other $line
            }
        }
        set why "exit $rc; [join [concat $other [lrange $errs 0 2]] {; }]"
        set ok [expr {$rc == 0 && $other eq ""}]
        foreach {name key} {reset_unknown_outputs unknown_outputs reset_values reset_value_errors
                            reset_ownership ownership_errors} {
            if {[dict exists $fig $key]} {
                puts "$key = [dict get $fig $key]"
                result $name [expr {$ok && [dict get $fig $key] == 0}] $why
            } else {
                result $name 0 "no $key; $why"
            }
        }
        if {[dict exists $fig cal_cycles]} { lappend cycles [dict get $fig cal_cycles] }
    }

    # ---- synthetic latches: RTL against the Tcl search ------------------------------
    lassign [run 60 iverilog -g2012 -o $build/tb_latch.vvp tests/logic/tb_latch.sv \
                 rtl/mostrim_cal.sv] rc out
    if {$rc != 0} {
        result latch_compile 0 "iverilog: $out"
        return
    }
    if {[catch {open tests/cases/latches.tsv r} f]} {
        result latch_table 0 $f
        return
    }
    set n 0
    set names {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cols [split $line \t]
        set name [lindex $cols 0]
        if {[llength $cols] != 7 || $name in $names} {
            result latches_row_[incr n] 0 "not 7 tab-separated columns, or a repeated name"
            continue
        }
        lappend names $name
        lassign $cols name off modtext sign mag code
        if {![string is double -strict $off]
            || abs($off * 1000 - round($off * 1000)) > 1e-6
            || ![regexp {^(-|\d+:[fuh](,\d+:[fuh])*)$} $modtext]
            || $sign ni {0 1} || ![string is integer -strict $mag] || $mag < 0 || $mag > 31
            || $code != ($sign ? -$mag : $mag)} {
            result $name 0 "malformed row"
            continue
        }
        set mods [dict create]
        if {$modtext ne "-"} {
            foreach m [split $modtext ,] {
                lassign [split $m :] k op
                if {$k > 17} { set mods bad; break }
                dict set mods $k $op
            }
        }
        if {$mods eq "bad"} { result $name 0 "decision index beyond 17"; continue }
        set off_m [expr {round($off * 1000)}]
        if {[catch {rtl_run $off_m $mods} rtl]} { result $name 0 "RTL: $rtl"; continue }
        lappend cycles [lindex $rtl 2]
        set tcl [tcl_search $off_m $mods]
        set why [compare $rtl $tcl]
        if {$why eq ""} {
            set got [dict get $tcl code]
            set want [dict create sign $sign mag $mag tl [expr {$sign ? 0 : $mag}] \
                          tr [expr {$sign ? $mag : 0}] hl 0 hr 0]
            foreach key {sign mag tl tr hl hr} {
                if {[dict get $tcl $key] != [dict get $want $key]} {
                    set why "$key [dict get $tcl $key], expected [dict get $want $key]"
                    break
                }
            }
            if {$why eq "" && $modtext eq "-"} {
                if {abs($off) <= 31.5 && abs($off + $got) > 0.5} {
                    set why "residual [expr {$off + $got}] LSB, beyond 0.5"
                } elseif {abs($off) > 31.5 && $got != ($off > 0 ? -31 : 31)} {
                    set why "code $got, saturation at 31 expected"
                }
            }
        }
        result $name [expr {$why eq ""}] $why
    }
    close $f

    # ---- known answers ---------------------------------------------------------------
    # Conventions: d = 1 means S fell (Q high, QB low); sign = majority(d); sign 1 drives TR,
    # with the half leg on HL during the search. A latch at +10.3 LSB leans to S falling:
    # sign 1, trials TR = 16 8 12 10 11 (lean 10.3 - m + 0.5 = -5.2 2.8 -1.2 0.8 -0.2, kept
    # when positive): code -10, TR = 10. At -10.3 the mirror: sign 0, trials TL = 16 8 12 10
    # 11 with HR (lean -10.3 + m - 0.5 = 5.2 -2.8 1.2 -0.8 0.2, kept when negative): +10.
    # A wrong bit order, a swapped sign or swapped TL/TR changes the first trial.
    foreach {name off_m steps final} {
        known_answer_pos_10p3 10300
        {{0 0 0 0 1} {0 16 1 0 0} {0 8 1 0 1} {0 12 1 0 0} {0 10 1 0 1} {0 11 1 0 0}}
        {sign 1 mag 10 tl 0 tr 10 hl 0 hr 0}
        known_answer_neg_10p3 -10300
        {{0 0 0 0 0} {16 0 0 1 1} {8 0 0 1 0} {12 0 0 1 1} {10 0 0 1 0} {11 0 0 1 1}}
        {sign 0 mag 10 tl 10 tr 0 hl 0 hr 0}
    } {
        set want {}
        foreach s $steps { lappend want $s $s $s }
        if {[catch {rtl_run $off_m {}} rtl]} { result $name 0 "RTL: $rtl"; continue }
        set tcl [tcl_search $off_m {}]
        set why ""
        if {[lindex $rtl 0] ne $want} { set why "RTL trace [lindex $rtl 0]" }
        if {[dict get $tcl trace] ne $want} { set why "Tcl trace [dict get $tcl trace]" }
        foreach key {sign mag tl tr hl hr} {
            if {[dict get [lindex $rtl 1] $key] != [dict get $final $key]
                || [dict get $tcl $key] != [dict get $final $key]} {
                append why " final $key"
            }
        }
        if {[dict get $tcl code] != ($off_m > 0 ? -10 : 10)} { append why " code" }
        result $name [expr {$why eq ""}] $why
    }

    # ---- calibration cycles ----------------------------------------------------------
    if {$cycles eq ""} {
        result cal_cycles_le_48 0 "no run reported its cycles"
    } else {
        set worst [tcl::mathfunc::max {*}$cycles]
        puts "cal_cycles = $worst"
        result cal_cycles_le_48 [expr {$worst <= 48}] "$worst cycles"
        # The RTL's own figure: two synchroniser edges, one to fire, 18 decisions.
        result cal_cycles_is_21 [expr {[lsort -unique $cycles] eq 21}] \
            "cycles [lsort -unique $cycles]"
    }

    # ---- synthesis -------------------------------------------------------------------
    lassign [run 300 yosys -l $build/yosys.log -p \
                 "read_slang rtl/mostrim_cal.sv; synth -top mostrim_cal; stat"] rc out
    set why ""
    if {$rc != 0} {
        set why "yosys exit $rc: [lrange [split $out \n] end-3 end]"
    } elseif {[regexp -line {^ERROR} $out]} {
        set why "error in the log"
    } else {
        set stat [string range $out [string last "Printing statistics" $out] end]
        if {[string first {$mem} $stat] >= 0} { set why "the ROM is left as memory" }
        if {![regexp {_DFF} $stat]} { set why "no flops in the netlist" }
    }
    result yosys_synth [expr {$why eq ""}] $why
}

if {[catch main e]} {
    result internal_error 0 $e
}
foreach name $failed { puts "FAILED $name" }
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
