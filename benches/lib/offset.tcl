# ---------------------------------------------------------------------------
# offset.tcl  offset extractor: three-state bisection with band edges
# ---------------------------------------------------------------------------

namespace eval ::mostrim::offset {}

proc ::mostrim::offset::IsNumber {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $v]
}

# Q and QB read a fixed time after SAE: a decision needs them at least half a
# supply apart; anything closer is a latch still resolving.
proc ::mostrim::offset::classify {vq vqb vdd} {
    foreach {n v} [list VQ $vq VQB $vqb VDD $vdd] {
        if {![IsNumber $v]} { error "offset::classify: $n is not a number: \"$v\"" }
    }
    if {$vdd <= 0} { error "offset::classify: VDD must be positive: $vdd" }
    set d [expr {double($vq) - double($vqb)}]
    if {$d > 0.5 * $vdd} { return 1 }
    if {-$d > 0.5 * $vdd} { return 0 }
    return u
}

proc ::mostrim::offset::Decide {decide v} {
    set r [{*}$decide $v]
    if {$r ni {1 0 u}} {
        error "offset::bisect: decision at $v mV is \"$r\", not 1, 0 or u"
    }
    return $r
}

# The ends must decide opposite. The first split is at +first (never exactly
# 0 mV, where a symmetric noiseless latch never resolves), then the midpoint.
# Without an unresolved probe the interval closes to the resolution and its
# midpoint is the flip. A u marks the unresolved band: both of its edges are
# bisected to the resolution and the flip is the band's centre.
# Returns offset_mv, band_mv (0 when no probe was unresolved), edge_lo_mv,
# edge_hi_mv, probes {{split result} ...} and decisions.
proc ::mostrim::offset::bisect {decide args} {
    set o [dict create -lo -200.0 -hi 200.0 -resolution 0.1 -first 0.05]
    if {[llength $args] % 2} { error "offset::bisect: option without a value" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "offset::bisect: unknown option \"$k\"" }
        if {![IsNumber $v]} { error "offset::bisect: $k is not a number: \"$v\"" }
        dict set o $k [expr {double($v)}]
    }
    set lo [dict get $o -lo]
    set hi [dict get $o -hi]
    set res [dict get $o -resolution]
    set first [dict get $o -first]
    if {!($lo < $hi)} { error "offset::bisect: -lo $lo is not below -hi $hi" }
    if {!($res > 0)} { error "offset::bisect: -resolution must be positive" }

    set probes {}
    set dlo [Decide $decide $lo]
    lappend probes [list $lo $dlo]
    set dhi [Decide $decide $hi]
    lappend probes [list $hi $dhi]
    if {$dlo eq "u" || $dhi eq "u"} {
        error "offset::bisect: unresolved at an end ($lo mV: $dlo, $hi mV: $dhi)"
    }
    if {$dlo eq $dhi} {
        error "offset::bisect: ends do not decide opposite ($lo mV and $hi mV both $dlo)"
    }
    set p [expr {($first > $lo && $first < $hi) ? $first : 0.5 * ($lo + $hi)}]
    set band ""
    while {$hi - $lo > $res} {
        set r [Decide $decide $p]
        lappend probes [list $p $r]
        if {$r eq "u"} { set band $p; break }
        if {$r eq $dlo} { set lo $p } else { set hi $p }
        set p [expr {0.5 * ($lo + $hi)}]
    }
    if {$band eq ""} {
        set mid [expr {0.5 * ($lo + $hi)}]
        return [dict create offset_mv $mid band_mv 0.0 edge_lo_mv $lo edge_hi_mv $hi \
            probes $probes decisions [llength $probes]]
    }

    # lower edge: between the low end's decision and u
    set a $lo
    set b $band
    while {$b - $a > $res} {
        set m [expr {0.5 * ($a + $b)}]
        set r [Decide $decide $m]
        lappend probes [list $m $r]
        if {$r eq $dlo} { set a $m } else { set b $m }
    }
    set edge_lo [expr {0.5 * ($a + $b)}]
    # upper edge: between u and the high end's decision
    set a $band
    set b $hi
    while {$b - $a > $res} {
        set m [expr {0.5 * ($a + $b)}]
        set r [Decide $decide $m]
        lappend probes [list $m $r]
        if {$r eq $dhi} { set b $m } else { set a $m }
    }
    set edge_hi [expr {0.5 * ($a + $b)}]
    return [dict create offset_mv [expr {0.5 * ($edge_lo + $edge_hi)}] \
        band_mv [expr {$edge_hi - $edge_lo}] edge_lo_mv $edge_lo edge_hi_mv $edge_hi \
        probes $probes decisions [llength $probes]]
}
