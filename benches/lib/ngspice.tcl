# ---------------------------------------------------------------------------
# ngspice.tcl  one ngspice session in pipe mode
# ---------------------------------------------------------------------------

namespace eval ::mostrim::ngspice {
    variable sessions [dict create]
    variable serial 0
    variable wake ""
    # Text on ngspice's own lines (not on echoed commands) that makes a run an
    # error. "Error" is matched with its case, so that a figure named
    # *_error stays a figure; the rest are matched in any case.
    variable error_cased {Error}
    variable error_any {
        {error:} {error on line} {could not find} {simulation(s) aborted}
        {timestep too small} {failed} {no such command}
        {not available or has zero length} {can't find model}
        {unknown subckt} {simulation interrupted} {aren't any circuits}
        {fatal}
    }
}

proc ::mostrim::ngspice::IsNumber {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

# A transient paused at a stop condition says so in these two lines, which a session
# opened with -stops 1 does not count as errors.
proc ::mostrim::ngspice::Paused {line} {
    expr {[string trim $line] in {{simulation interrupted} {tran simulation interrupted} {doAnalyses: pause requested}}}
}

proc ::mostrim::ngspice::ErrorLine {line} {
    variable error_cased
    variable error_any
    foreach p $error_cased {
        if {[string first $p $line] >= 0} { return 1 }
    }
    set low [string tolower $line]
    foreach p $error_any {
        if {[string first $p $low] >= 0} { return 1 }
    }
    return 0
}

proc ::mostrim::ngspice::Log {s text} {
    variable sessions
    set f [dict get $sessions $s log]
    if {$f ne ""} { puts $f $text; flush $f }
}

proc ::mostrim::ngspice::Kill {s why} {
    # Ends this session's own ngspice by its process id.
    variable sessions
    set chan [dict get $sessions $s chan]
    Log $s "# $why"
    foreach p [dict get $sessions $s pids] {
        catch {exec kill $p}
    }
    catch {fconfigure $chan -blocking 1}
    catch {::close $chan}
    dict set sessions $s chan ""
    dict set sessions $s fatal $why
}

# One line from ngspice, waiting at most until deadline (clock milliseconds).
# Returns {line TEXT}, {eof} or {timeout}.
proc ::mostrim::ngspice::ReadLine {s deadline} {
    variable sessions
    variable wake
    set chan [dict get $sessions $s chan]
    while 1 {
        if {[gets $chan line] >= 0} {
            Log $s "< $line"
            return [list line $line]
        }
        if {[eof $chan]} { return eof }
        set left [expr {$deadline - [clock milliseconds]}]
        if {$left <= 0} { return timeout }
        set wake ""
        set id [after $left [list set ::mostrim::ngspice::wake timeout]]
        fileevent $chan readable [list set ::mostrim::ngspice::wake readable]
        vwait ::mostrim::ngspice::wake
        after cancel $id
        fileevent $chan readable {}
    }
}

proc ::mostrim::ngspice::open {deck args} {
    variable sessions
    variable serial
    set log ""
    set timeout 600000
    set stops 0
    if {[llength $args] % 2} { error "ngspice::open: option without a value" }
    foreach {k v} $args {
        switch -- $k {
            -log { set log $v }
            -timeout { set timeout $v }
            -stops { set stops $v }
            default { error "ngspice::open: unknown option \"$k\"" }
        }
    }
    if {![string is integer -strict $timeout] || $timeout <= 0} {
        error "ngspice::open: -timeout must be a positive count of milliseconds"
    }
    if {![file readable $deck]} { error "ngspice::open: cannot read deck $deck" }
    foreach tool {stdbuf ngspice} {
        if {[auto_execok $tool] eq ""} { error "ngspice::open: $tool is not on PATH" }
    }
    set f ""
    if {$log ne ""} { set f [::open $log w] }
    set chan [::open |[list stdbuf -oL -eL ngspice -p $deck 2>@1] r+]
    fconfigure $chan -blocking 0 -buffering line -translation auto
    set s ngspice[incr serial]
    dict set sessions $s [dict create chan $chan pids [pid $chan] log $f \
        timeout $timeout count 0 fatal "" deck $deck stops $stops]
    Log $s "# ngspice -p $deck"
    # The first batch reads the load messages, so a deck that fails to load
    # fails here; one thread, as in signoff's own runs.
    if {[catch {run $s {{set num_threads=1}}} msg]} {
        catch {close $s}
        error "ngspice::open: $deck: $msg"
    }
    return $s
}

proc ::mostrim::ngspice::run {s commands} {
    variable sessions
    if {![dict exists $sessions $s]} { error "ngspice::run: no session $s" }
    if {[dict get $sessions $s chan] eq ""} {
        error "ngspice::run: session $s has ended: [dict get $sessions $s fatal]"
    }
    set chan [dict get $sessions $s chan]
    set k [dict get $sessions $s count]
    dict set sessions $s count [expr {$k + 1}]
    set sent {}
    foreach c $commands {
        set c [string trim $c]
        if {$c eq ""} continue
        if {[string first "\n" $c] >= 0} { error "ngspice::run: a command holds a newline" }
        lappend sent $c
    }
    lappend sent "let sentinel_$k = $k" "print sentinel_$k"
    foreach c $sent {
        Log $s "> $c"
        puts $chan $c
    }
    flush $chan
    set deadline [expr {[clock milliseconds] + [dict get $sessions $s timeout]}]
    set kept {}
    set errors {}
    while 1 {
        set r [ReadLine $s $deadline]
        switch -- [lindex $r 0] {
            eof {
                Kill $s "ngspice ended before sentinel_$k"
                error "ngspice::run: ngspice ended before sentinel_$k (output truncated)[Context $errors $kept]"
            }
            timeout {
                Kill $s "no sentinel_$k within [dict get $sessions $s timeout] ms"
                error "ngspice::run: time-out: no sentinel_$k within [dict get $sessions $s timeout] ms"
            }
        }
        set line [string trimright [lindex $r 1]]
        if {[regexp "^sentinel_$k = " $line]} break
        # Echoed commands, with or without ngspice's prompt, are not output.
        regsub {^ngspice [0-9]+ -> } $line {} bare
        if {[lsearch -exact $sent [string trim $bare]] >= 0} continue
        if {[dict get $sessions $s stops] && [Paused $bare]} continue
        lappend kept $bare
        if {[ErrorLine $bare]} { lappend errors $bare }
    }
    if {[llength $errors]} {
        dict set sessions $s fatal [lindex $errors 0]
        error "ngspice::run: [join $errors "; "]"
    }
    return "[join $kept \n]\n"
}

proc ::mostrim::ngspice::Context {errors kept} {
    if {[llength $errors]} { return ": [join $errors {; }]" }
    if {[llength $kept]} { return "; last line: [lindex $kept end]" }
    return ""
}

# Parses `name = number` lines, as ngspice's print and meas write them:
#   vq = 1.234500e+00
#   tdel               =  1.230000e-10 targ=  2.1e-09 trig=  1.97e-09
# Returns a dict name -> value. Errors on empty text, on a last line cut off
# without its newline, on error text, on a value that is not a finite decimal
# number, on one name with two different values, and on a requested name
# that is missing.
proc ::mostrim::ngspice::figures {text {names {}}} {
    if {[string trim $text] eq ""} { error "ngspice::figures: empty text" }
    if {[string index $text end] ne "\n"} {
        error "ngspice::figures: text truncated (last line has no end): [lindex [split $text \n] end]"
    }
    set d [dict create]
    foreach line [split $text \n] {
        if {[ErrorLine $line]} { error "ngspice::figures: error text: [string trim $line]" }
        if {![regexp {^\s*([A-Za-z_@][A-Za-z0-9_.,:#@\[\]()-]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {![IsNumber $value]} {
            error "ngspice::figures: $name is not a number: \"$value\""
        }
        set value [expr {double($value)}]
        if {[dict exists $d $name] && [dict get $d $name] != $value} {
            error "ngspice::figures: $name has two values: [dict get $d $name] and $value"
        }
        dict set d $name $value
    }
    foreach n $names {
        if {![dict exists $d $n]} { error "ngspice::figures: $n missing" }
    }
    return $d
}

proc ::mostrim::ngspice::close {s} {
    variable sessions
    if {![dict exists $sessions $s]} { error "ngspice::close: no session $s" }
    set chan [dict get $sessions $s chan]
    set quit_errors {}
    if {$chan ne ""} {
        foreach c {{set noaskquit} quit} {
            Log $s "> $c"
            catch {puts $chan $c}
        }
        catch {flush $chan}
        set deadline [expr {[clock milliseconds] + 30000}]
        while 1 {
            set r [ReadLine $s $deadline]
            if {[lindex $r 0] eq "eof"} break
            if {[lindex $r 0] eq "timeout"} {
                Kill $s "ngspice did not end after quit"
                set quit_errors [list "ngspice did not end after quit"]
                break
            }
            set line [lindex $r 1]
            regsub {^ngspice [0-9]+ -> } $line {} bare
            if {[ErrorLine $bare]} { lappend quit_errors $bare }
        }
        # ngspice's exit status is not a verdict; its words are.
        if {[dict get $sessions $s chan] ne ""} {
            fconfigure $chan -blocking 1
            if {[catch {::close $chan} msg]} { Log $s "# exit: $msg" }
        }
    }
    set fatal [dict get $sessions $s fatal]
    set f [dict get $sessions $s log]
    if {$f ne ""} { ::close $f }
    dict unset sessions $s
    if {$fatal ne ""} { error "ngspice::close: ngspice reported: $fatal" }
    if {[llength $quit_errors]} { error "ngspice::close: [join $quit_errors {; }]" }
    return
}
