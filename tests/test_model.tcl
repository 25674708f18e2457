# ---------------------------------------------------------------------------
# test_model.tcl  tests of the model's parameters and runs
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/lib/check.tcl
source benches/lib/decide.tcl
source benches/lib/model.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mostrim_test_model.[pid]]
file mkdir $scratch

# ---- a synthetic latch: flip = raw + the sum of the enabled legs' weights
proc flip_of {w raw legs} {
    set v $raw
    foreach k {0 1 2 3 4} {
        if {([dict get $legs tl] >> $k) & 1} { set v [expr {$v + [dict get $w tl$k]}] }
        if {([dict get $legs tr] >> $k) & 1} { set v [expr {$v + [dict get $w tr$k]}] }
    }
    if {[dict get $legs hl]} { set v [expr {$v + [dict get $w hl]}] }
    if {[dict get $legs hr]} { set v [expr {$v + [dict get $w hr]}] }
    return $v
}
# decision 1 below the flip (S falls), 0 above it
proc latch {w raw legs vin} { expr {$vin < [flip_of $w $raw $legs] ? 1 : 0} }
proc near {w raw legs guess args} {
    ::mostrim::decide::bracket [list latch $w $raw $legs] $guess {*}$args
}

# non-binary weights, unequal sides: bit 2 is 9 % heavy, bit 4 4 % light
set skew [dict create tl0 2.26 tl1 4.37 tl2 8.84 tl3 16.29 tl4 31.2 \
              tr0 -2.31 tr1 -4.30 tr2 -8.71 tr3 -16.40 tr4 -33.0 hl 1.05 hr -1.12]

# ---------------------------------------------------------------- weights
check::case weights_side_tl {
    set w [::mostrim::model::weights [list near $::skew 3.4] 0 1.95 7.5 3.4]
    check::that {[dict get $w measured] eq "tl"} "sign 0 measures TL"
    foreach k {0 1 2 3 4} {
        check::near [dict get $w w_tl$k] [dict get $::skew tl$k] 0.2 "w_tl$k"
        check::near [dict get $w w_tr$k] [expr {-[dict get $::skew tl$k]}] 0.2 "w_tr$k mirrored"
    }
    check::near [dict get $w w_hr] [dict get $::skew hr] 0.2 "w_hr"
    check::near [dict get $w w_hl] [expr {-[dict get $::skew hr]}] 0.2 "w_hl mirrored"
}

check::case weights_side_tr {
    set w [::mostrim::model::weights [list near $::skew 27.0] 1 2.1 1.2 27.0]
    check::that {[dict get $w measured] eq "tr"} "sign 1 measures TR"
    foreach k {0 1 2 3 4} {
        check::near [dict get $w w_tr$k] [dict get $::skew tr$k] 0.2 "w_tr$k"
    }
    check::near [dict get $w w_hl] [dict get $::skew hl] 0.2 "w_hl"
}

# a bit 4 far outside its first bracket widens and is still found
check::case weights_widened {
    set w2 [dict replace $::skew tl4 24.0]
    set w [::mostrim::model::weights [list near $w2 0.0] 0 2.4 1.0 0.0]
    check::near [dict get $w w_tl4] 24.0 0.2 "w_tl4"
    check::that {[dict get $w widened] > 0} "the bracket widened"
}

check::case weights_bad_input {
    check::fails {::mostrim::model::weights [list near $::skew 0] 2 2.0 1.0 0.0} "*sign*"
    check::fails {::mostrim::model::weights [list near $::skew 0] 0 -2.0 1.0 0.0} "*lsb*"
    check::fails {::mostrim::model::weights [list near $::skew 0] 0 2.0 1.0 x} "*raw*"
}

check::case lsb_of_code {
    lassign [::mostrim::model::lsb_of -8 17.2] lsb span
    check::near $lsb 2.15 1e-9 "lsb from code -8"
    check::near $span [expr {2.0 * 2.15 + 0.8}] 1e-9 "span from code -8"
    lassign [::mostrim::model::lsb_of 12 -24.0] lsb span
    check::near $lsb 2.0 1e-9 "lsb from code 12, raw of the other sign"
    check::that {[::mostrim::model::lsb_of 3 -7.0] eq {1.95 7.5}} "code 3 gives the corner-wide bracket"
}

# ---------------------------------------------------------------- model runs
set vvp ""
check::case model_build {
    set ::vvp [::mostrim::model::build [file join $::scratch model]]
    check::that {[file exists $::vvp]} "tb_cal.vvp written"
}

proc ideal {vos lsb} {
    set p [dict create vos_mv $vos]
    foreach k {0 1 2 3 4} {
        dict set p w_tl$k [expr {(1 << $k) * $lsb}]
        dict set p w_tr$k [expr {-(1 << $k) * $lsb}]
    }
    dict set p w_hl [expr {0.5 * $lsb}]
    dict set p w_hr [expr {-0.5 * $lsb}]
    return $p
}

# Rounding search: code nearest -vos / LSB, both signs, and saturation at both ends.
check::case model_calibrate_known {
    foreach {vos lsb code} {27.3 2.0 -14  -27.3 2.0 14  2.9 2.0 -1  -3.1 2.0 2
                            0.4 2.0 0  150.0 2.0 -31  -150.0 2.0 31  -20.9 1.5 14} {
        set m [::mostrim::model::calibrate $::vvp [ideal $vos $lsb]]
        check::that {[dict get $m code] == $code} "vos $vos, LSB $lsb: code [dict get $m code], $code expected"
        check::that {[dict get $m cal_cycles] == 21} "21 cycles"
        check::that {[llength [dict get $m trace]] == 18} "18 decisions"
    }
}

# A weight on the wrong side moves the code: the model reads its weights.
check::case model_calibrate_weights_matter {
    set p [ideal 20.0 2.0]
    set a [dict get [::mostrim::model::calibrate $::vvp $p] code]
    dict set p w_tr3 -24.0
    set b [dict get [::mostrim::model::calibrate $::vvp $p] code]
    check::that {$a == -10 && $b != $a} "codes $a and $b"
}

check::case model_calibrate_bad_parameter {
    check::fails {::mostrim::model::calibrate $::vvp [dict create vos_mv abc]} "*vos_mv*"
}

# ---------------------------------------------------------------- parse
set good "dec 0 0 0 0 0 1\n"
for {set i 1} {$i < 18} {incr i} { append good "dec $i 0 3 1 0 0\n" }
append good "sign = 1\nmag = 3\ncode = -3\ncal_cycles = 21\nmodel/tb_cal.sv:59: \$finish called at 206000 (1ps)\n"

check::case parse_good {
    set m [::mostrim::model::parse $::good]
    check::that {[dict get $m code] == -3 && [dict get $m sign] == 1} "code and sign"
    check::that {[lindex [dict get $m trace] 0] eq {0 0 0 0 1}} "first decision"
}

check::case parse_truncated {
    set lines [split [string trim $::good] \n]
    check::fails {::mostrim::model::parse [join [lrange $lines 0 10] \n]} "*no sign*"
    check::fails {::mostrim::model::parse [join [lreplace $lines 5 5] \n]} "*out of order*"
    check::fails {::mostrim::model::parse [join [lreplace $lines 20 20] \n]} "*no code*"
}

check::case parse_garbled {
    check::fails {::mostrim::model::parse [string map {"code = -3" "code = -3x"} $::good]} "*unparsed*"
    check::fails {::mostrim::model::parse [string map {"dec 4 0 3 1 0 0" "dec 4 0 3 1 0 7"} $::good]} "*unparsed*"
    check::fails {::mostrim::model::parse ""} "*no sign*"
}

file delete -force $scratch
check::finish
