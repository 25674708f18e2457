# check.tcl -- the few commands the library tests share.
#   check::case NAME BODY      runs BODY in its own scope; an error fails NAME
#   check::that COND TEXT      fails unless the expression COND holds
#   check::near A B TOL TEXT   fails unless |A - B| <= TOL
#   check::fails BODY PATTERN  fails unless BODY raises an error matching PATTERN
#   check::finish              lists the failed cases, prints `N passed, N failed`, exits

namespace eval ::check {
    variable passed 0
    variable failed {}
}

proc ::check::case {name body} {
    variable passed
    variable failed
    if {[catch {apply [list {} $body ::]} msg]} {
        lappend failed [list $name $msg]
    } else {
        incr passed
    }
}

proc ::check::that {cond text} {
    if {![uplevel 1 [list expr $cond]]} { error "not so: $text" }
}

proc ::check::near {a b tol text} {
    if {![string is double -strict $a] || ![string is double -strict $b]
            || !(abs($a - $b) <= $tol)} {
        error "$text: $a, expected $b +- $tol"
    }
}

proc ::check::fails {body pattern} {
    if {![catch {uplevel 1 $body} msg]} {
        error "no error from: [string trim $body] (gave \"$msg\")"
    }
    if {![string match -nocase $pattern $msg]} {
        error "error \"$msg\" does not match \"$pattern\""
    }
    return $msg
}

proc ::check::finish {} {
    variable passed
    variable failed
    foreach f $failed {
        puts "FAILED [lindex $f 0]: [lindex $f 1]"
    }
    puts "$passed passed, [llength $failed] failed"
    exit [expr {[llength $failed] ? 1 : 0}]
}
