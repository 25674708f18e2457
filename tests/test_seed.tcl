# ---------------------------------------------------------------------------
# test_seed.tcl  one seed draws one sense core in every bench
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/lib/check.tcl
source benches/lib/decide.tcl

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mostrim_test_seed.[pid]]
file mkdir $scratch

# ---- inputs as signoff writes them: a tt header with mismatch on, the leaves
set net [::mostrim::kitcells::leaves [file join $scratch cells.spice]]
set kit [::mostrim::kitcells::write {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4
    sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__dlygate4sd1_1} [file join $scratch kit.spice]]
set h5 [::mostrim::kitcells::header [file join $scratch h5.spice] tt 1.8 27 5]
set h6 [::mostrim::kitcells::header [file join $scratch h6.spice] tt 1.8 27 6]
::mostrim::kitcells::spiceinit $scratch

# The first instance of a deck, continuation lines joined.
proc first_instance {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    foreach l $lines { if {[regexp -nocase {^x} $l]} { return $l } }
    error "no instance in the deck"
}

# The mismatch draws (delvto, V) of a few sense-core devices, with only the deck's first
# instance placed: PREFIX is the path of mostrim_sense in that instance.
proc draws {name header line prefix} {
    global scratch net kit root
    set devices {xsa.xmn1 xsa.xmn2 xsa.xmp1 xsa.xmpin1 xtr.xmnlctl4 xtr.xmnrctr0 xpm.xmpsbl0}
    set d "* draws\n.include $header\n.include $net\n.include $root/cells/mostrim_column.spice\n.include $kit\n"
    append d "$line\nVDD vdd 0 1.8\n.control\nop\n"
    foreach dev $devices {
        set m [expr {[string match *xmp* $dev] ? "msky130_fd_pr__pfet_01v8" : "msky130_fd_pr__nfet_01v8"}]
        append d "print @m.$prefix.$dev.$m\[delvto\]\n"
    }
    append d ".endc\n.end\n"
    set p [file join $scratch $name.cir]
    set f [open $p w]; puts $f $d; close $f
    set out [exec ngspice -b $p 2>@1]
    set v {}
    foreach l [split $out \n] {
        if {[regexp {\[delvto\] = (\S+)} $l -> x]} { lappend v $x }
    }
    if {[llength $v] != [llength $devices]} { error "$name: [llength $v] draws read: $out" }
    return $v
}

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# ---- the decks of the benches
set dec [::mostrim::decide::deck [file join $scratch decide.cir] $h5 $net 1e-5]
set env(SIGNOFF_HEADER) $h5
set env(SIGNOFF_NETLIST) $net
set env(SIGNOFF_DIR) [file join $scratch column]
set env(SIGNOFF_VDD) 1.8
set env(MOSTRIM_COLUMN_DECK) [file join $scratch column.cir]
file mkdir $env(SIGNOFF_DIR)
exec tclsh benches/column.tcl
set decks [dict create decide [slurp $dec] column [slurp $env(MOSTRIM_COLUMN_DECK)] \
    delay [slurp benches/delay.sp] energy [slurp benches/energy.sp]]

check::case first_instance_is_the_column {
    dict for {name text} $::decks {
        set l [first_instance $text]
        check::that {[regexp {\smostrim_(column|sense)\s*$} $l]} "$name places another device first: $l"
    }
    regexp {\.subckt mostrim_column [^\n]*\n(.*?)\.ends} [slurp cells/mostrim_column.spice] -> body
    check::that {[regexp {^Xsense .* mostrim_sense$} [first_instance $body]]} \
        "mostrim_column places its sense core first"
}
check::case same_draws_in_the_offset_and_column_decks {
    set a [draws dec5 $::h5 [first_instance [dict get $::decks decide]] xdut]
    set b [draws col5 $::h5 [first_instance [dict get $::decks column]] xcol.xsense]
    check::that {$a eq $b} "seed 5: decide deck $a, column deck $b"
    check::that {[llength [lsort -unique $a]] == [llength $a]} "every device its own draw: $a"
    # another seed draws another circuit, so the comparison can fail
    set c [draws dec6 $::h6 [first_instance [dict get $::decks decide]] xdut]
    check::that {$a ne $c} "seeds 5 and 6 drew the same devices"
}

file delete -force $scratch
check::finish
