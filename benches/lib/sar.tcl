# sar.tcl: the calibration search of mostrim_cal, for the Tcl benches.
#
# It reads the RTL's own decode table, rtl/mostrim_decode.mem, and runs the same search:
#   step 0     three decisions at code +0 (half leg off); sign = majority
#   steps 1..5 bits 4..0: trial bit set, half leg on opposite the correction (decode with
#              search 1), three decisions; keep the bit iff majority == sign
# A decision is 1 (S fell: Q high, QB low), 0, or u (unresolved), and u counts as 0, as in
# the RTL. Signed code: +mag for sign 0 (TL), -mag for sign 1 (TR).
#
#   ::mostrim::sar::decode search sign mag -> dict tl tr hl hr
#   ::mostrim::sar::code_to_legs code      -> dict tl tr hl hr, code -31..31, half leg off
#   ::mostrim::sar::search decide          -> dict sign mag code tl tr hl hr trace
#       decide is called as {*}$decide {tl .. tr .. hl .. hr ..} and returns 1, 0 or u;
#       trace is the 18 decisions, each {tl tr hl hr result}.
#   ::mostrim::sar::load ?path?            -> reads a table (the default at source time)

namespace eval ::mostrim::sar {
    variable table {}
    variable default_path [file normalize \
        [file join [file dirname [info script]] .. .. rtl mostrim_decode.mem]]
}

proc ::mostrim::sar::load {{path ""}} {
    variable table
    variable default_path
    if {$path eq ""} { set path $default_path }
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set i [string first // $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^[01]{12}$} $line]} {
            error "sar: $path line $n: not a 12-bit row: '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] != 128} {
        error "sar: $path: [llength $rows] rows, 128 expected"
    }
    set table $rows
    return $path
}

proc ::mostrim::sar::decode {search sign mag} {
    variable table
    foreach {name v max} [list search $search 1 sign $sign 1 mag $mag 31] {
        if {![string is integer -strict $v] || $v < 0 || $v > $max} {
            error "sar: $name = '$v', 0..$max expected"
        }
    }
    set row [lindex $table [expr {($search << 6) | ($sign << 5) | $mag}]]
    return [dict create \
        tl [scan [string range $row 0 4] %b] \
        tr [scan [string range $row 5 9] %b] \
        hl [string index $row 10] \
        hr [string index $row 11]]
}

proc ::mostrim::sar::code_to_legs {code} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "sar: code = '$code', -31..31 expected"
    }
    return [decode 0 [expr {$code < 0}] [expr {abs($code)}]]
}

# Three decisions at one code; returns the majority (u counts as 0).
proc ::mostrim::sar::vote3 {decide legs traceVar} {
    upvar 1 $traceVar trace
    set ones 0
    foreach i {0 1 2} {
        set r [{*}$decide $legs]
        switch -exact -- $r {
            1 { incr ones }
            0 - u {}
            default { error "sar: decide returned '$r', 1, 0 or u expected" }
        }
        dict with legs { lappend trace [list $tl $tr $hl $hr $r] }
    }
    return [expr {$ones >= 2}]
}

proc ::mostrim::sar::search {decide} {
    set trace {}
    set sign [vote3 $decide [decode 0 0 0] trace]
    set mag 0
    for {set b 4} {$b >= 0} {incr b -1} {
        set trial [expr {$mag | (1 << $b)}]
        if {[vote3 $decide [decode 1 $sign $trial] trace] == $sign} {
            set mag $trial
        }
    }
    set result [decode 0 $sign $mag]
    dict set result sign $sign
    dict set result mag $mag
    dict set result code [expr {$sign ? -$mag : $mag}]
    dict set result trace $trace
    return $result
}

::mostrim::sar::load
package provide mostrim::sar 1.0
