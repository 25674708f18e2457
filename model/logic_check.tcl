# ---------------------------------------------------------------------------
# logic_check.tcl  logic bench cases, RTL against the Tcl search
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source benches/lib/sar.tcl

set build [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/logic_bench"}]
file mkdir $build

set checks   0
set failures 0
set broken   {}

proc check {ok what} {
    incr ::checks
    if {!$ok} {
        incr ::failures
        puts "FAIL $what"
    }
}

# List a part that cannot be judged, and exit non-zero at the end: it is no pass.
proc broken {what} {
    lappend ::broken $what
    puts "could not run: $what"
}

# command under a time limit
proc run {seconds args} {
    set rc [catch {exec timeout $seconds {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $rc $out]
}

# ---- tables

proc read_table {path columns} {
    set f [open $path r]
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != $columns} {
            close $f
            error "$path line $n: [llength $fields] fields, $columns expected"
        }
        lappend rows $fields
    }
    close $f
    return $rows
}

proc number {value path name} {
    if {![string is double -strict $value]} { error "$path: $name is '$value', not a number" }
    return $value
}

# ---- Tcl search on the model's decision table

proc table_decide {legs} {
    dict with legs { set key "$tl $tr $hl $hr" }
    if {![dict exists $::table $key]} { error "no model decision for legs $key" }
    set result [dict get $::table $key]
    if {[dict exists $::mods $::decision]} {
        switch -exact -- [dict get $::mods $::decision] {
            f { set result [string map {1 0 0 1} $result] }
            u - h { set result u }
        }
    }
    incr ::decision
    return $result
}

# ---- one case

# bench output, parsed
proc vvp_output {vvp plusargs} {
    lassign [run 30 vvp -n $vvp {*}$plusargs] rc out
    if {$rc != 0} { error "vvp exit $rc: [lrange [split $out \n] end-2 end]" }
    set out_dict [dict create model {} trace {} final {} fails {}]
    foreach line [split $out \n] {
        if {[regexp {^model (\d+) (\d+) (\d+) ([01]) ([01]) ([01u])$} $line -> i tl tr hl hr r]} {
            set key "$tl $tr $hl $hr"
            if {[dict exists $out_dict model $key] && [dict get $out_dict model $key] ne $r} {
                error "model rows disagree on legs $key"
            }
            dict set out_dict model $key $r
            dict incr out_dict rows
        } elseif {[regexp {^dec (\w+) (\d+) (\S+) (\S+) (\S+) (\S+) ([01uh])$} $line \
                       -> name k tl tr hl hr r]} {
            set trace [expr {[dict exists $out_dict trace $name]
                             ? [dict get $out_dict trace $name] : {}}]
            if {$k != [llength $trace]} { error "$name decision $k out of order" }
            lappend trace [list $tl $tr $hl $hr [string map {h u} $r]]
            dict set out_dict trace $name $trace
        } elseif {[regexp {^final (\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\d+)$} $line \
                       -> name sign mag tl tr hl hr cycles]} {
            dict set out_dict final $name \
                [dict create sign $sign mag $mag tl $tl tr $tr hl $hl hr $hr]
        } elseif {[regexp {^fail (.*)$} $line -> what]} {
            dict lappend out_dict fails $what
        } elseif {[regexp {^bench_(checks|failures) = (\d+)$} $line -> name value]} {
            dict set out_dict $name $value
        } elseif {[string trim $line] ne ""} {
            error "unparsed line '$line'"
        }
    }
    set rows [expr {[dict exists $out_dict rows] ? [dict get $out_dict rows] : 0}]
    if {$rows != 128} { error "model decisions for $rows decode rows, 128 expected" }
    foreach name {quiet hostile restart} {
        if {![dict exists $out_dict final $name]} { error "no final line of the $name run" }
    }
    foreach name {checks failures} {
        if {![dict exists $out_dict $name]} { error "no bench_$name line" }
    }
    set lines [llength [dict get $out_dict fails]]
    if {$lines != [dict get $out_dict failures]} {
        error "$lines fail lines, bench_failures [dict get $out_dict failures]"
    }
    return $out_dict
}

proc compare_trace {name run rtl tcl count} {
    for {set k 0} {$k < $count} {incr k} {
        set got  [expr {$k < [llength $rtl] ? "{[lindex $rtl $k]}" : "none"}]
        set want "{[lindex $tcl $k]}"
        check [expr {$got eq $want}] "$name: $run decision $k: RTL $got, Tcl search $want"
    }
}

proc run_case {vvp weights row} {
    lassign $row name weight_name vos gain modtext reset_at sign mag
    set path tests/cases/logic_cases.tsv
    if {![dict exists $weights $weight_name]} { error "no weights '$weight_name'" }
    number $vos $path "$name vos_mv"
    number $gain $path "$name gain"
    if {![string is integer -strict $reset_at] || $reset_at < 0 || $reset_at > 17
        || $sign ni {0 1} || ![string is integer -strict $mag] || $mag < 0 || $mag > 31
        || ![regexp {^(-|\d+:[fuh](,\d+:[fuh])*)$} $modtext]} {
        error "$path: row $name malformed"
    }

    # ---- plusargs
    set plusargs [list +vos_mv=$vos +gain=$gain +reset_at=$reset_at]
    foreach leg {tl0 tl1 tl2 tl3 tl4 tr0 tr1 tr2 tr3 tr4 hl hr} w [dict get $weights $weight_name] {
        lappend plusargs +w_$leg=$w
    }
    set ::mods [dict create]
    set masks [dict create f [lrepeat 18 0] u [lrepeat 18 0] h [lrepeat 18 0]]
    if {$modtext ne "-"} {
        foreach m [split $modtext ,] {
            lassign [split $m :] k op
            if {$k > 17} { error "$path: row $name alters decision $k, beyond 17" }
            dict set ::mods $k $op
            dict set masks $op [lreplace [dict get $masks $op] $k $k 1]
        }
    }
    foreach {op arg} {f flip u unres h high} {
        lappend plusargs +$arg=[join [lreverse [dict get $masks $op]] ""]
    }

    # ---- RTL around the model, then the Tcl search on the same latch
    set out [vvp_output $vvp $plusargs]
    set ::table [dict get $out model]
    set ::decision 0
    set tcl [::mostrim::sar::search table_decide]
    set tcl_trace [dict get $tcl trace]

    foreach what [dict get $out fails] { puts "FAIL $name: $what" }
    incr ::checks   [dict get $out checks]
    incr ::failures [dict get $out failures]

    foreach run {quiet hostile restart} {
        set rtl [expr {[dict exists $out trace $run] ? [dict get $out trace $run] : {}}]
        compare_trace $name $run $rtl $tcl_trace 18
        set final [dict get $out final $run]
        foreach key {sign mag tl tr hl hr} {
            set got  [dict get $final $key]
            set want [dict get $tcl $key]
            check [expr {$got eq $want}] "$name: $run final $key: RTL $got, Tcl search $want"
        }
    }
    # cut run, decisions before its reset
    set rtl [expr {[dict exists $out trace cut] ? [dict get $out trace cut] : {}}]
    compare_trace $name cut $rtl $tcl_trace $reset_at

    set final [dict get $out final quiet]
    foreach key {sign mag} want [list $sign $mag] {
        check [expr {[dict get $final $key] eq $want}] \
            "$name: quiet final $key: RTL [dict get $final $key], expected $want"
    }
}

# ---- main

proc main {} {
    set vvp [file join $::build tb_logic.vvp]
    set mem [file join $::root rtl mostrim_decode.mem]
    file delete $vvp
    lassign [run 60 iverilog -g2012 -o $vvp -P tb_logic.DECODE_MEM="$mem" \
                 model/tb_logic.sv model/mostrim_model.sv rtl/mostrim_cal.sv] rc out
    if {$rc != 0 || ![file exists $vvp]} {
        broken "iverilog exit $rc: $out"
        return
    }

    if {[catch {
        set weights [dict create]
        foreach row [read_table tests/cases/logic_weights.tsv 13] {
            foreach w [lrange $row 1 end] {
                number $w logic_weights.tsv "weight of [lindex $row 0]"
            }
            dict set weights [lindex $row 0] [lrange $row 1 end]
        }
        set cases [read_table tests/cases/logic_cases.tsv 9]
    } e]} {
        broken $e
        return
    }
    if {[llength $cases] == 0} {
        broken "no cases in tests/cases/logic_cases.tsv"
        return
    }

    set names {}
    foreach row $cases {
        set name [lindex $row 0]
        if {$name in $names} {
            broken "case $name listed twice"
            continue
        }
        lappend names $name
        if {[catch {run_case $vvp $weights $row} e]} { broken "$name: $e" }
    }
    puts "cases = [llength $names]"
}

if {[catch main e]} { broken "internal error: $e" }
if {[llength $broken] > 0} {
    puts "logic: [llength $broken] parts could not run; no failures figure"
    exit 1
}
puts "checks = $checks"
puts "failures = $failures"
