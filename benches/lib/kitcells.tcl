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
