# Copies the kit's standard cells that a bench's own circuit uses (buffers, the output
# latch's NAND gates) out of the kit's SPICE library into one small file, so that a deck
# includes only what it needs. Errors when a cell is missing from the kit.
namespace eval ::mostrim::kitcells {}

proc ::mostrim::kitcells::write {cells out} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $lib]; set text [read $f]; close $f
    set o [open $out w]
    puts $o "* kit standard cells copied from the kit's sky130_fd_sc_hd SPICE library at run time"
    foreach cell $cells {
        set start [string first ".subckt $cell " $text]
        if {$start < 0} { close $o; error "kitcells: $cell is not in $lib" }
        set end [string first ".ends" $text $start]
        puts $o [string range $text $start [expr {$end + 4}]]
    }
    close $o
    return $out
}
