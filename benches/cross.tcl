#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cross.tcl  cal and column benches over process, supply and temperature
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set seed  [expr {[llength $argv] > 0 ? [lindex $argv 0] : 0}]
set jobs  [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
set out   [file join build cross seed_$seed]
file mkdir $out

set processes {tt ss ff fs sf}
set supplies  {1.62 1.98}
set temps     {-40 125}
set benches   {cal column}

# ---- inputs as signoff writes them
source [file join $root benches lib kitcells.tcl]
set net [::mostrim::kitcells::leaves [file join $out cells.spice] 1]
::mostrim::kitcells::spiceinit $out

# ---- one run a bench and condition, at most $jobs at a time
set queue {}
foreach p $processes {
    foreach v $supplies {
        foreach t $temps {
            foreach b $benches {
                set name ${b}_${p}_${v}_$t
                lappend queue [list $name $b [file join $out $name] $p $v $t $seed]
            }
        }
    }
}
set results [::mostrim::kitcells::run_benches $queue $net $jobs]

# ---- table: every figure of every run
set f [open [file join $out results.tsv] w]
puts $f "run\tfigure\tvalue"
dict for {name text} $results {
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { puts $f "$name\t$k\t$v" }
    }
}
close $f
puts "results in [file join $out results.tsv]"
