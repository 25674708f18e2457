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
                set dir [file join $out $name]
                file mkdir $dir
                ::mostrim::kitcells::header [file join $dir header.spice] $p $v $t $seed
                lappend queue [list $name $b $dir $p $v $t]
            }
        }
    }
}

set running 0
set results [dict create]
proc finished {name chan} {
    global running results
    if {[gets $chan line] >= 0} { dict append results $name "$line\n"; return }
    fconfigure $chan -blocking 1
    set rc [catch {close $chan}]
    dict set results $name "[expr {[dict exists $results $name] ? [dict get $results $name] : ""}]exit = $rc\n"
    incr running -1
}
proc start {item} {
    global running net out root
    lassign $item name b dir p v t
    set env [list SIGNOFF_HEADER=[file join $dir header.spice] SIGNOFF_NETLIST=$net \
        SIGNOFF_DIR=$dir SIGNOFF_VDD=$v SIGNOFF_TEMP=$t SIGNOFF_CORNER=${p}_${v}_$t \
        SPICE_USERINIT_DIR=[file join $out spice]]
    set chan [open |[list env {*}$env tclsh [file join $root benches $b.tcl] 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list finished $name $chan]
    incr running
}
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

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
