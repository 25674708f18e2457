# ---------------------------------------------------------------------------
# model.tcl  model parameters from the sense core, and model runs
# ---------------------------------------------------------------------------

namespace eval ::mostrim::model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # LSB that predicts the first weight when the code found is too small to give one
    variable resolution 0.4
    variable legs {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
}

# The LSB that predicts bit 4, and the half width of bit 4's bracket, from the code that
# the search found. The residual at that code reached an LSB on some samples (ss_cold),
# so bit 4 is predicted within 16 residuals' worth. A code under 4 gives no LSB: the
# bracket then spans every corner's (1.5-2.4 mV, extracted core).
proc ::mostrim::model::lsb_of {code raw_mv} {
    if {abs($code) >= 4} {
        set lsb [expr {abs($raw_mv / double($code))}]
        return [list $lsb [expr {16.0 * $lsb / abs($code) + 0.8}]]
    }
    return {1.95 7.5}
}

# ---- leg sets

# Legs dict with one leg alone: side tl or tr with bit k, or hl or hr.
proc ::mostrim::model::Alone {leg {k 0}} {
    set legs [dict create tl 0 tr 0 hl 0 hr 0]
    switch -exact -- $leg {
        tl - tr { dict set legs $leg [expr {1 << $k}] }
        hl - hr { dict set legs $leg 1 }
        default { error "model: no leg '$leg'" }
    }
    return $legs
}

# ---- weights

# The six weights of the side that the search chose (sign 0: TL and the half leg HR;
# sign 1: TR and HL), each the flip with that leg alone minus the flip at code 0. Each
# flip is bisected to 0.1 mV in a bracket around the weight predicted from the ones before
# (binary halving from bit 4, the half leg half of bit 0). NEAR is called as
# {*}$near legs guess -below B -above B -resolution R and returns the dict of
# decide::bracket. LSB predicts bit 4 within SPAN. Returns a dict w_tl0..4, w_tr0..4,
# w_hl, w_hr, measured and decisions; the side not measured takes the measured weights
# with their signs reversed. The weights are model parameters, bisected by default to
# 0.4 mV: each is then within 0.2 mV, and a trial's sum of up to six such errors moves
# the model's code by one LSB at most.
proc ::mostrim::model::weights {near sign lsb span raw_mv {resolution ""}} {
    if {$resolution eq ""} { set resolution $::mostrim::model::resolution }
    foreach {n v} [list sign $sign lsb $lsb span $span raw $raw_mv resolution $resolution] {
        if {![::mostrim::offset::IsNumber $v]} { error "model::weights: $n = '$v'" }
    }
    if {$sign ni {0 1}} { error "model::weights: sign = '$sign'" }
    if {$lsb <= 0 || $span <= 0} { error "model::weights: lsb = '$lsb', span = '$span'" }
    set side [expr {$sign ? "tr" : "tl"}]
    set other [expr {$sign ? "tl" : "tr"}]
    set half [expr {$sign ? "hl" : "hr"}]
    set ohalf [expr {$sign ? "hr" : "hl"}]
    set dir [expr {$sign ? -1.0 : 1.0}]

    set w [dict create]
    set n 0
    set widened 0
    set guess [expr {$dir * 16.0 * $lsb}]
    for {set k 4} {$k >= 0} {incr k -1} {
        set r [{*}$near [Alone $side $k] [expr {$raw_mv + $guess}] -below $span -above $span \
            -resolution $resolution]
        set wk [expr {[dict get $r offset_mv] - $raw_mv}]
        dict set w w_${side}$k $wk
        dict set w w_${other}$k [expr {-$wk}]
        incr n [dict get $r decisions]
        incr widened [dict get $r widened]
        set guess [expr {0.5 * $wk}]
        set span 0.8
    }
    set r [{*}$near [Alone $half] [expr {$raw_mv - $guess}] -below 0.4 -above 0.4 \
        -resolution $resolution]
    set wh [expr {[dict get $r offset_mv] - $raw_mv}]
    dict set w w_$half $wh
    dict set w w_$ohalf [expr {-$wh}]
    incr n [dict get $r decisions]
    incr widened [dict get $r widened]
    dict set w measured $side
    dict set w decisions $n
    dict set w widened $widened
    return $w
}

# ---- model runs

# Compiles the calibration bench of the model (mostrim_cal around mostrim_model) into DIR.
proc ::mostrim::model::build {dir} {
    variable root
    file mkdir $dir
    set vvp [file join $dir tb_cal.vvp]
    set mem [file join $root rtl mostrim_decode.mem]
    if {[catch {exec iverilog -g2012 -o $vvp -P tb_cal.DECODE_MEM="$mem" \
            [file join $root model tb_cal.sv] [file join $root model mostrim_model.sv] \
            [file join $root rtl mostrim_cal.sv] 2>@1} out]} {
        error "model::build: iverilog failed: $out"
    }
    if {![file exists $vvp]} { error "model::build: iverilog wrote no $vvp" }
    return $vvp
}

# The model's calibration with the parameters PARAMS (a dict of plusargs without the +).
# Returns sign, mag, code, cal_cycles and trace (each decision {tl tr hl hr result}).
proc ::mostrim::model::calibrate {vvp params} {
    set args {}
    dict for {k v} $params {
        if {![::mostrim::offset::IsNumber $v]} { error "model::calibrate: $k = '$v'" }
        lappend args +$k=$v
    }
    if {[catch {exec timeout 60 vvp -n $vvp {*}$args 2>@1} out]} {
        error "model::calibrate: vvp failed: $out"
    }
    parse $out
}

# The bench's text: a line a decision, then sign, mag, code and cal_cycles; anything else
# but vvp's closing $finish line is an error.
proc ::mostrim::model::parse {text} {
    set trace {}
    set fig [dict create]
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {[regexp {^dec (\d+) (\d+) (\d+) ([01]) ([01]) ([01u])$} $line -> k tl tr hl hr r]} {
            if {$k != [llength $trace]} { error "model: decision $k out of order" }
            lappend trace [list $tl $tr $hl $hr $r]
        } elseif {[regexp {^(sign|mag|code|cal_cycles) = (-?\d+)$} $line -> n v]} {
            dict set fig $n $v
        } elseif {[regexp {\$finish called} $line]} {
        } else {
            error "model: unparsed line '$line'"
        }
    }
    foreach n {sign mag code cal_cycles} {
        if {![dict exists $fig $n]} { error "model: no $n in the bench's output" }
    }
    if {[llength $trace] != 18} { error "model: [llength $trace] decisions, 18 expected" }
    dict set fig trace $trace
    return $fig
}

package provide mostrim::model 1.0
