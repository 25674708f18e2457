# ---------------------------------------------------------------------------
# kitcells.tcl  kit standard cells for a bench's own deck
# ---------------------------------------------------------------------------

namespace eval ::mostrim::kitcells {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Copies the kit cells a deck uses into one file: each as Magic extracts the kit's layout
# (`make kitcells`, by `signoff extract`), so its devices carry junction areas and its
# wires their capacitance. A cell not extracted yet is an error.
proc ::mostrim::kitcells::write {cells out} {
    variable root
    set o [open $out w]
    puts $o "* kit standard cells, extracted from the kit's layout by signoff extract (make kitcells)"
    foreach cell $cells {
        set p [file join $root build extracted $cell.spice]
        if {![file readable $p]} { close $o; error "kitcells: $p is missing: run make kitcells" }
        set f [open $p]; set text [read $f]; close $f
        if {![regexp "\\.subckt $cell .*?\\.ends" $text sub]} {
            close $o; error "kitcells: no .subckt $cell in $p"
        }
        puts $o $sub
    }
    close $o
    return $out
}

# ---------------------------------------------------------------------------
# Inputs as signoff writes them, for runs outside signoff
# ---------------------------------------------------------------------------

# Header of one corner: the kit's combined models, its process, supply and temperature,
# mismatch on for a sample (seed > 0) and off for the nominal die.
proc ::mostrim::kitcells::header {path process vdd temp seed} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set f [open $path w]
    puts $f "* $process, $vdd V, $temp C, [expr {$seed ? "mismatch sample $seed" : "nominal die"}]"
    puts $f ".param MC_MM_SWITCH=[expr {$seed ? 1 : 0}]\n.param MC_PR_SWITCH=0"
    puts $f ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
    foreach p [list continuous/parameters_fet_$process continuous/parameters_res_nom \
            continuous/parameters_cap_nom continuous/models_global continuous/models_fet \
            continuous/models_bjt continuous/models_diodes continuous/models_resistors \
            continuous/models_capacitors corners/$process corners/$process/specialized_cells \
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin] {
        puts $f ".include $kit/$p.spice"
    }
    puts $f ".option seed=[expr {$seed ? $seed : 1}]\n.temp $temp\n.param vdd=$vdd"
    close $f
    return $path
}

# The five leaves in one file: the schematic netlists (make netlists), or with DRAWN set
# the drawn leaves as signoff extracts them (make extracted), as signoff simulates them.
proc ::mostrim::kitcells::leaves {out {drawn 0}} {
    variable root
    set o [open $out w]
    foreach cell {mostrim_bitcell mostrim_pchmux mostrim_wdrv mostrim_sa mostrim_trim} {
        set p [file join $root build cells $cell.spice]
        if {$drawn && $cell in {mostrim_pchmux mostrim_sa mostrim_trim}} {
            set p [file join $root build extracted $cell.spice]
        }
        if {![file readable $p]} { close $o; error "kitcells: $p is missing: run make netlists extracted" }
        set i [open $p]; puts $o [read $i]; close $i
    }
    close $o
    return $out
}

# ngspice's settings as signoff gives them to its runs, in DIR/spice/.spiceinit.
proc ::mostrim::kitcells::spiceinit {dir} {
    file mkdir [file join $dir spice]
    set f [open [file join $dir spice .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
    set ::env(SPICE_USERINIT_DIR) [file join $dir spice]
}

# Runs each bench of QUEUE as signoff would, at most JOBS at a time, on the leaves NET.
# An item is {name bench dir process vdd temp seed}; DIR gets the corner's header. Returns
# a dict name -> the bench's output and a last line "exit = N".
proc ::mostrim::kitcells::run_benches {queue net jobs} {
    variable root
    variable running 0
    variable results [dict create]
    set spice $::env(SPICE_USERINIT_DIR)
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] name bench dir p v t seed
            set queue [lrange $queue 1 end]
            file mkdir $dir
            header [file join $dir header.spice] $p $v $t $seed
            set env [list SIGNOFF_HEADER=[file join $dir header.spice] SIGNOFF_NETLIST=$net \
                SIGNOFF_DIR=$dir SIGNOFF_VDD=$v SIGNOFF_TEMP=$t SIGNOFF_CORNER=${p}_${v}_$t \
                SPICE_USERINIT_DIR=$spice]
            set chan [open |[list env {*}$env tclsh [file join $root benches $bench.tcl] 2>@1] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ::mostrim::kitcells::Finished $name $chan]
            incr running
        }
        vwait ::mostrim::kitcells::running
    }
    return $results
}

proc ::mostrim::kitcells::Finished {name chan} {
    variable running
    variable results
    if {[gets $chan line] >= 0} { dict append results $name "$line\n"; return }
    fconfigure $chan -blocking 1
    set rc [catch {close $chan}]
    dict append results $name "exit = $rc\n"
    incr running -1
}

