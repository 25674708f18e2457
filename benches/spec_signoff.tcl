#!/usr/bin/env tclsh
# The exact 1e-9 offset specification per corner from signoff's spec/values.csv (the
# file that `signoff run` leaves, here build/signoff/NAME/spec/values.csv): its columns are
# row,where,value,unit,netlist, and for each offset it holds a row NAME_mean and a row
# NAME_sigma per corner ("where" = "CORNER, mean of N samples"). Sign-off holds
# |mean| + 6.109 sigma; this prints beside it the bound X with P(|N(mean, sigma)| > X) = P,
# solved numerically (benches/lib/solver.tcl), for the datasheet:
#   tclsh benches/spec_signoff.tcl ?-p 1e-9? FILE
# Prints exact_spec_mv[CORNER,NAME] = X and linear_spec_mv[CORNER,NAME] = |mean| + 6.109 sigma
# for NAME in raw_offset and residual_offset. Fails on a missing, empty, truncated or
# garbled file, and on a mean without its sigma or the reverse.
package require csv
source [file join [file dirname [file normalize [info script]]] lib solver.tcl]

proc main {argv} {
    set p 1e-9
    if {[lindex $argv 0] eq "-p"} { set p [lindex $argv 1]; set argv [lrange $argv 2 end] }
    if {[llength $argv] != 1} { error "usage: spec_signoff.tcl ?-p P? FILE" }
    set path [lindex $argv 0]
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    if {[string trim $text] eq ""} { error "$path is empty" }
    if {[string index $text end] ne "\n"} { error "$path is truncated (last line has no end)" }
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} { error "$path: not signoff's values.csv header" }
    set stat [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} { error "$path: unparsed line: $line" }
        lassign $fields row where value
        if {![regexp {^(raw_offset|residual_offset)_(mean|sigma)$} $row -> name kind]} continue
        if {![regexp {^([A-Za-z0-9_]+), (mean|sigma) of ([0-9]+) samples$} $where -> corner k2 n] || $k2 ne $kind} {
            error "$path: unparsed place \"$where\" of $row"
        }
        if {![::mostrim::solver::IsNumber $value]} { error "$path: $row at $corner is \"$value\", not a number" }
        dict set stat $corner,$name $kind $value
    }
    if {![dict size $stat]} { error "$path: no offset rows" }
    foreach key [lsort [dict keys $stat]] {
        set s [dict get $stat $key]
        if {![dict exists $s mean] || ![dict exists $s sigma]} { error "$path: $key has not both mean and sigma" }
        set m [dict get $s mean]; set sd [dict get $s sigma]
        puts [format "exact_spec_mv\[%s\] = %.3f" $key [::mostrim::solver::bound $m $sd $p]]
        puts [format "linear_spec_mv\[%s\] = %.3f" $key [expr {abs($m) + 6.109 * $sd}]]
    }
}
if {[catch {main $argv} msg]} { puts stderr "spec_signoff: $msg"; exit 1 }
