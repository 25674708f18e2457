#!/usr/bin/env tclsh
# spec_exact.tcl -- the exact 1e-9 offset specification per corner, for the
# datasheet. Sign-off holds |mean| + 6.109 sigma; this prints, beside that
# figure, the bound X solved numerically (benches/lib/solver.tcl).
#
#   tclsh benches/spec_exact.tcl ?-p 1e-9? ?-figures {cal.raw_offset_mv cal.residual_offset_mv}? ?FILE?
#
# FILE defaults to spec/values.csv, which signoff writes after `signoff run`
# or `signoff sim`. signoff's documentation (`signoff help spec`,
# /opt/signoff/doc/spec.md) names that file but not its columns, so this
# reader takes a plain CSV whose header row names the columns
#   corner,figure,sample,value
# (any order, further columns ignored; no quoted fields): one row per
# mismatch sample of one figure at one corner, value in the figure's unit.
# A file in another form fails here; it is not guessed at.
#
# For each corner and figure it prints
#   exact_spec_mv[CORNER,FIGURE] = X      the solver's bound
#   mean_mv[CORNER,FIGURE] = ...
#   sigma_mv[CORNER,FIGURE] = ...         sample sigma (n-1)
#   linear_spec_mv[CORNER,FIGURE] = ...   |mean| + 6.109 sigma
#   samples[CORNER,FIGURE] = n
# and, for each figure, the largest exact bound over the corners:
#   exact_spec_worst_mv[FIGURE] = X corner= CORNER
# It exits non-zero on a missing, truncated or garbled file, on a figure that
# is missing at a corner, and on fewer than 2 samples.

source [file join [file dirname [file normalize [info script]]] lib solver.tcl]

proc spec_exact_read {path figures} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "$path is empty" }
    if {[string index $text end] ne "\n"} { error "$path is truncated (last line has no end)" }
    set header {}
    set data [dict create]
    set seen [dict create]
    set lineno 0
    foreach line [split [string map {\r ""} $text] \n] {
        incr lineno
        if {[string trim $line] eq ""} continue
        if {[string first \" $line] >= 0} { error "$path:$lineno: quoted fields are not read" }
        set fields {}
        foreach x [split $line ,] { lappend fields [string trim $x] }
        if {$header eq ""} {
            set header [string tolower $fields]
            foreach c {corner figure sample value} {
                set col($c) [lsearch -exact $header $c]
                if {$col($c) < 0} { error "$path: no column \"$c\" in the header" }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$lineno: [llength $fields] fields, the header has [llength $header]"
        }
        set corner [lindex $fields $col(corner)]
        set figure [lindex $fields $col(figure)]
        set sample [lindex $fields $col(sample)]
        set value [lindex $fields $col(value)]
        if {$corner eq "" || $figure eq ""} { error "$path:$lineno: empty corner or figure" }
        if {![regexp {^[0-9]+$} $sample]} { error "$path:$lineno: sample \"$sample\" is not a count" }
        if {![::mostrim::solver::IsNumber $value]} {
            error "$path:$lineno: value \"$value\" is not a number"
        }
        set key [list $corner $figure $sample]
        if {[dict exists $seen $key]} {
            error "$path:$lineno: sample $sample of $figure at $corner appears twice"
        }
        dict set seen $key 1
        if {$figure in $figures} {
            set list {}
            if {[dict exists $data $corner $figure]} { set list [dict get $data $corner $figure] }
            lappend list $value
            dict set data $corner $figure $list
        }
    }
    if {$header eq ""} { error "$path has no header" }
    dict for {corner byfig} $data {
        foreach fig $figures {
            if {![dict exists $byfig $fig]} { error "$path: $fig missing at corner $corner" }
        }
    }
    foreach fig $figures {
        set found 0
        dict for {corner byfig} $data { if {[dict exists $byfig $fig]} { set found 1 } }
        if {!$found} { error "$path: no rows of $fig" }
    }
    return $data
}

proc spec_exact_main {argv} {
    set p 1e-9
    set figures {cal.raw_offset_mv cal.residual_offset_mv}
    set path spec/values.csv
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -p { set argv [lassign $argv p] }
            -figures { set argv [lassign $argv figures] }
            default {
                if {[llength $argv] || [string match -* $a]} { error "usage: spec_exact.tcl ?-p P? ?-figures LIST? ?FILE?" }
                set path $a
            }
        }
    }
    if {![llength $figures]} { error "no figures asked for" }
    set data [spec_exact_read $path $figures]
    set out {}
    foreach fig $figures {
        set worst ""
        foreach corner [lsort -dictionary [dict keys $data]] {
            set values [dict get $data $corner $fig]
            if {[catch {::mostrim::solver::spec $values $p} s]} { error "$fig at $corner: $s" }
            set k "$corner,$fig"
            lappend out [format "exact_spec_mv\[%s\] = %.4f" $k [dict get $s exact]]
            lappend out [format "mean_mv\[%s\] = %.4f" $k [dict get $s mean]]
            lappend out [format "sigma_mv\[%s\] = %.4f" $k [dict get $s sigma]]
            lappend out [format "linear_spec_mv\[%s\] = %.4f" $k [dict get $s bound_linear]]
            lappend out [format "samples\[%s\] = %d" $k [dict get $s n]]
            if {$worst eq "" || [dict get $s exact] > [lindex $worst 0]} {
                set worst [list [dict get $s exact] $corner]
            }
        }
        lappend out [format "exact_spec_worst_mv\[%s\] = %.4f corner= %s" $fig {*}$worst]
    }
    puts [join $out \n]
}

if {[catch {spec_exact_main $argv} msg]} {
    puts stderr "spec_exact: $msg"
    exit 1
}
