#!/usr/bin/env tclsh
# ==========================================================================
# trim_study.tcl  Trim leg constructions measured in the 100 MHz train
# ==========================================================================
# usage: trim_study.tcl figures|sweep|cost|energy|loads|offsets|leaves CANDIDATE CORNER RUN_DIR ?ARG? ?RELTOL?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches lib decide.tcl]

# ---- engine workaround
# The kit's dlygate4sd3_1 stops every transient at ss -40 C (its pfet_01v8_hvt bin fails
# BSIM4's parameter check: Dsub, Pclm negative). While the column netlist still holds it,
# each deck here includes a copy of that netlist with dlygate4sd1_1 in its place.

proc column_copy {dir} {
    global root
    set f [open [file join $root cells mostrim_column.spice] r]; set t [read $f]; close $f
    set path [file join $dir column.spice]
    set f [open $path w]
    puts -nonewline $f [string map {sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__dlygate4sd1_1} $t]
    close $f
    kit_delay [file join $dir kitdelay.spice]
    return $path
}

# dlygate4sd1_1 from the kit's SPICE library (no extracted view of it is built)
proc kit_delay {path} {
    set cell sky130_fd_sc_hd__dlygate4sd1_1
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $lib]; set text [read $f]; close $f
    if {![regexp "\\.subckt $cell .*?\\.ends" $text sub]} { error "kit_delay: no $cell in $lib" }
    set f [open $path w]; puts $f $sub; close $f
    return $path
}

rename ::mostrim::decide::deck ::mostrim::decide::deck_engine
proc ::mostrim::decide::deck {path header netlist reltol} {
    variable root
    ::mostrim::decide::deck_engine $path $header $netlist $reltol
    set f [::open [file join $root cells mostrim_column.spice] r]; set c [read $f]; ::close $f
    if {[string first dlygate4sd3_1 $c] < 0} { return $path }
    set dir [file dirname $path]
    set column [::column_copy $dir]
    set f [::open $path r]; set t [read $f]; ::close $f
    set line ".include [file join $root cells mostrim_column.spice]\n"
    if {[string first $line $t] < 0} { error "deck: no column include to replace in $path" }
    set t [string map [list $line ".include $column\n.include [file join $dir kitdelay.spice]\n"] $t]
    set f [::open $path w]; puts -nonewline $f $t; ::close $f
    return $path
}

# ---- corners (nominal die)

set corners {
    tt      {tt 1.8  27  nom  typical}
    ss_cold {ss 1.62 -40 high high}
    ff_hot  {ff 1.98 125 low  low}
    fs_hot  {fs 1.62 125 nom  typical}
    sf_cold {sf 1.98 -40 nom  typical}
}

proc header {corner path} {
    global corners
    lassign [dict get $corners $corner] process vdd temp rc rescap
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set t "* corner $corner: $process, $vdd V, $temp C, nominal die\n"
    append t ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append t ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach f [list parameters_fet_$process parameters_res_$rc parameters_cap_$rc models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append t ".include $lib/continuous/$f.spice\n"
    }
    set rcn [expr {$rescap eq "typical" ? "res_typical__cap_typical" : "res_${rescap}__cap_${rescap}"}]
    append t ".include $lib/corners/$process.spice\n.include $lib/corners/$process/specialized_cells.spice\n"
    append t ".include $lib/rescap/$rcn.spice\n.include $lib/rescap/${rcn}__lin.spice\n"
    append t ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
    return $path
}

# ---- devices, as the kit's xschem symbols emit them

proc mos {name kind d g s b w l {nf 1}} {
    set model [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set b [expr {$b eq "" ? ($kind eq "n" ? "VSS" : "VDD") : $b}]
    return "X$name $d $g $s $b $model L=$l W=$w nf=$nf\
ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
\n+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
}

proc r2 {x} { format %g [expr {round($x * 100) / 100.0}] }
proc wmin {x} { r2 [expr {max(0.42, $x)}] }

# ---- sense amplifier variants
# top:  first (TOP floats while SAE is low), late (reset while SAE is low, enable
#       from a slow inner inverter), vdd (pair sources on VDD, no top device)
# tail: follow (rises through the pull-downs while SAE is low), reset (PMOS to VDD)

proc sa {o} {
    dict with o {}
    set t ".subckt mostrim_sa DL DLB SAE Q QB S SB TAIL VDD VSS\n"
    if {$top ne "vdd"} {
        append t [mos MPSAE p SAEB SAE VDD "" 1.0 0.15] \n
        append t [mos MNSAE n SAEB SAE VSS "" $w_invn $l_invn] \n
        append t [mos MPTOP p TOP SAEB VDD "" 2.0 0.15] \n
    }
    if {$top eq "late"} { append t [mos MPTOPR p TOP SAE VDD "" 0.42 0.15] \n }
    set top_net [expr {$top eq "vdd" ? "VDD" : "TOP"}]
    append t [mos MPIN1 p S SAE DL "" $w_pass 0.15 $nf_pass] \n
    append t [mos MPIN2 p SB SAE DLB "" $w_pass 0.15 $nf_pass] \n
    append t [mos MP1 p S SB $top_net "" 2.0 0.5] \n
    append t [mos MP2 p SB S $top_net "" 2.0 0.5] \n
    append t [mos MN1 n S SB TAIL "" 4.0 0.5] \n
    append t [mos MN2 n SB S TAIL "" 4.0 0.5] \n
    append t [mos MNTAIL n TAIL SAE VSS "" $w_tail 0.15] \n
    if {$tail eq "reset"} { append t [mos MPTAILR p TAIL SAE VDD "" $w_tailr 0.15] \n }
    append t [mos MPQ p Q S VDD "" 1.0 0.15] \n
    append t [mos MNQ n Q S VSS "" 0.5 0.15] \n
    append t [mos MPQB p QB SB VDD "" 1.0 0.15] \n
    append t [mos MNQB n QB SB VSS "" 0.5 0.15] \n
    append t ".ends\n"
}

# ---- trim variants (per side five binary legs and a half leg)
# first:  short device over a long switch to TAIL, two-inverter driver (first cut)
# hold:   first, and a weak PMOS from the code holds a disabled leg's inner node at VDD
# gate:   the short device's gate switched (SB or VSS), its long device always on
# cap:    an NMOS capacitor on the opposite node, its channel held at VSS when enabled
#         by a local inverter (left bank on SB: slows SB, so S falls first)
# cap2:   cap, with the large legs also turning off an equal capacitor on the own node;
#         with same 1 a small leg turns on 0.42 + w and turns off 0.42 on one node
# pcap:   a PMOS capacitor on the opposite node, its channel on the code pin
# ncapg:  an NMOS whose gate is the code pin, source and drain on the opposite node

proc legs {o} {
    dict with o {}
    set out {}
    foreach {side bank} {L TL R TR} {
        for {set k 4} {$k >= 0} {incr k -1} {
            lappend out [list $side $bank$k [expr {pow(2, $k) * pow($shrink, $k)}]]
        }
        lappend out [list $side H$side 0.5]
    }
    return $out
}

proc trim {o} {
    dict with o {}
    set t ".subckt mostrim_trim S SB TAIL TL4 TL3 TL2 TL1 TL0 TR4 TR3 TR2 TR1 TR0 HL HR VSS VDD\n"
    foreach leg [legs $o] {
        lassign $leg side code weight
        if {$side eq "L"} { set d S; set g SB } else { set d SB; set g S }
        if {![info exists diff]} { set diff 0 }
        set n N$side$code; set m M$side$code; set gs G$side$code
        switch -- $kind {
            first - hold - gate {
                set w [r2 [expr {$w_unit * $weight}]]
                set ws [wmin [expr {$w / 2}]]
                if {$kind eq "gate"} {
                    append t [mos MN${side}S$code n $d $gs $n "" $ws 0.15] \n
                    append t [mos MN${side}W$code n $n VDD TAIL "" $w $l_switch] \n
                    append t [mos MN${side}T$code n $gs $code $g "" 0.42 0.15] \n
                    append t [mos MP${side}T$code p $gs $m $g "" 0.42 0.15] \n
                    append t [mos MN${side}D$code n $gs $m VSS "" 0.42 0.15] \n
                    append t [mos MP${side}A$code p $m $code VDD "" 0.42 0.15] \n
                    append t [mos MN${side}A$code n $m $code VSS "" 0.42 0.15] \n
                } else {
                    append t [mos MN${side}S$code n $d $g $n "" $ws 0.15] \n
                    append t [mos MN${side}W$code n $n $gs TAIL "" $w $l_switch] \n
                    append t [mos MP${side}A$code p $m $code VDD "" 0.42 0.15] \n
                    append t [mos MN${side}A$code n $m $code VSS "" 0.42 0.15] \n
                    append t [mos MP${side}B$code p $gs $m VDD "" [wmin [expr {$w / 2}]] 0.15] \n
                    append t [mos MN${side}B$code n $gs $m VSS "" [wmin [expr {$w / 4}]] 0.15] \n
                    if {$kind eq "hold"} {
                        append t [mos MP${side}H$code p $n $gs VDD "" 0.42 $l_hold] \n
                    }
                }
            }
            cap {
                # capacitor on the node opposite the leg's side; a leg below the
                # smallest device is the difference of two, one on each node
                set c [expr {$side eq "L" ? "SB" : "S"}]
                set w [r2 [expr {$w_unit * $weight}]]
                if {$w < 0.42 && $diff} {
                    append t [mos MN${side}C$code n $m $c $m "" [r2 [expr {$w + 0.42}]] $l_cap] \n
                    append t [mos MN${side}E$code n $m $d $m "" 0.42 $l_cap] \n
                } else {
                    append t [mos MN${side}C$code n $m $c $m "" [wmin $w] $l_cap] \n
                }
                append t [mos MP${side}A$code p $m $code VDD "" 0.42 0.15] \n
                append t [mos MN${side}A$code n $m $code VSS "" 0.42 0.15] \n
            }
            cap2 {
                # large legs: a capacitor on the opposite node turned on and an equal one
                # on the own node turned off, so the sum of the two loads stays; small legs:
                # the difference of two turned on together, one on each node
                set c [expr {$side eq "L" ? "SB" : "S"}]
                set key [string map {TL "" TR "" HL h HR h} $code]
                if {[dict exists $o wc$key]} {
                    set w [dict get $o wc$key]
                    append t [mos MN${side}C$code n $m $c $m "" $w $l_cap] \n
                    append t [mos MN${side}F$code n $code $d $code "" $w $l_cap] \n
                } elseif {[info exists same] && $same} {
                    set w [dict get $o wd$key]
                    append t [mos MN${side}C$code n $m $c $m "" [r2 [expr {$w + 0.42}]] $l_cap] \n
                    append t [mos MN${side}E$code n $code $c $code "" 0.42 $l_cap] \n
                } else {
                    set w [dict get $o wd$key]
                    append t [mos MN${side}C$code n $m $c $m "" [r2 [expr {$w + 0.42}]] $l_cap] \n
                    append t [mos MN${side}E$code n $m $d $m "" 0.42 $l_cap] \n
                }
                append t [mos MP${side}A$code p $m $code VDD "" 0.42 0.15] \n
                append t [mos MN${side}A$code n $m $code VSS "" 0.42 0.15] \n
            }
            pcap - ncapg {
                set c [expr {$side eq "L" ? "SB" : "S"}]
                set w [r2 [expr {$w_unit * $weight}]]
                set l $l_cap
                if {$w < 0.42} { set l [r2 [expr {max(0.15, $l_cap * $w / 0.42)}]]; set w 0.42 }
                if {$kind eq "pcap"} {
                    append t [mos MP${side}C$code p $code $c $code "" $w $l] \n
                } else {
                    append t [mos MN${side}C$code n $c $code $c "" $w $l] \n
                }
            }
            none {}
            default { error "trim: kind $kind" }
        }
    }
    append t ".ends\n"
}

# ---- candidates

set latch_first {w_tail 4.0 top first tail follow w_pass 24 nf_pass 4 w_invn 0.5 l_invn 0.15 w_tailr 0.42}
set latch_new   {w_tail 4.0 top late tail reset w_pass 2 nf_pass 1 w_invn 0.42 l_invn 0.15 w_tailr 0.42}
set latch_lean  {w_tail 4.0 top vdd tail reset w_pass 2 nf_pass 1 w_invn 0.42 l_invn 0.15 w_tailr 0.42}
set latch_newf  {w_tail 4.0 top late tail follow w_pass 2 nf_pass 1 w_invn 0.42 l_invn 0.15 w_tailr 0.42}
set trim_first  {kind first w_unit 0.84 shrink 0.97 l_switch 2.8 l_hold 4}

set candidates [dict create \
    first0 [list sa $latch_first trim $trim_first] \
    first  [list sa $latch_newf trim $trim_first] \
    hold   [list sa $latch_newf trim [dict replace $trim_first kind hold]] \
    gate   [list sa $latch_newf trim [dict replace $trim_first kind gate]] \
    cap    [list sa $latch_new trim {kind cap w_unit 0.158 l_cap 0.15 shrink 1.0 diff 1}] \
    cap2   [list sa $latch_lean trim {kind cap2 l_cap 0.15 shrink 1.0 wc4 1.22 wc3 0.57 wd2 0.6 wd1 0.3 wd0 0.15 wdh 0.08}] \
    cap3   [list sa $latch_lean trim {kind cap2 l_cap 0.15 shrink 1.0 wc4 1.2 wc3 0.59 wd2 0.68 wd1 0.33 wd0 0.16 wdh 0.09}] \
    cap4   [list sa $latch_lean trim {kind cap2 l_cap 0.15 shrink 1.0 wc4 1.24 wc3 0.63 wd2 0.72 wd1 0.35 wd0 0.17 wdh 0.07}] \
    cap5   [list sa $latch_lean trim {kind cap2 same 1 l_cap 0.15 shrink 1.0 wc4 1.24 wc3 0.63 wd2 0.72 wd1 0.35 wd0 0.17 wdh 0.07}] \
    cap6   [list sa $latch_lean trim {kind cap2 same 1 l_cap 0.15 shrink 1.0 wc4 1.50 wc3 0.74 wd2 0.80 wd1 0.39 wd0 0.20 wdh 0.10}] \
    cap7   [list sa $latch_lean trim {kind cap2 same 1 l_cap 0.15 shrink 1.0 wc4 1.61 wc3 0.79 wd2 0.87 wd1 0.42 wd0 0.21 wdh 0.10}] \
    cap8   [list sa $latch_lean trim {kind cap2 same 1 l_cap 0.15 shrink 1.0 wc4 1.61 wc3 0.77 wd2 0.87 wd1 0.42 wd0 0.21 wdh 0.10}] \
    latch  [list sa $latch_lean trim {kind none shrink 1.0}] \
    pcap   [list sa $latch_new trim {kind pcap w_unit 0.42 l_cap 0.15 shrink 1.0}] \
    ncapg  [list sa $latch_new trim {kind ncapg w_unit 0.42 l_cap 0.15 shrink 1.0}] \
]

proc candidate {name} {
    global candidates
    if {[regexp {^(\w+)\((.*)\)$} $name -> base over]} {
        set c [dict get $candidates $base]
        foreach kv [split $over ,] {
            lassign [split $kv =] k v
            if {[dict exists $c sa $k]} { dict set c sa $k $v } else { dict set c trim $k $v }
        }
        return $c
    }
    dict get $candidates $name
}

proc leaves {name path} {
    global here root
    set c [candidate $name]
    if {[dict get $c trim kind] eq "xschem"} { error "leaves: xschem candidates come from build/cells" }
    set f [open [file join $::pchmux] r]; set pm [read $f]; close $f
    set t "* $name\n[sa [dict get $c sa]][trim [dict get $c trim]]$pm"
    set f [open $path w]; puts -nonewline $f $t; close $f
    return $path
}

# ---- decision session

proc session {name corner dir reltol} {
    global root
    file mkdir $dir
    set spi [file join $dir spi]
    file mkdir $spi
    set f [open [file join $spi .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set ::env(SPICE_USERINIT_DIR) $spi
    set netlist [file join $dir leaves.spice]
    if {$name eq "schematic"} {
        set t ""
        foreach c {mostrim_sa mostrim_trim} {
            set f [open [file join $::netlist_dir $c.spice] r]; append t [read $f]; close $f
        }
        set f [open $::pchmux r]; append t [read $f]; close $f
        set f [open $netlist w]; puts -nonewline $f $t; close $f
    } else {
        leaves $name $netlist
    }
    ::mostrim::decide::open $dir -header [header $corner [file join $dir header.spice]] \
        -netlist $netlist -reltol $reltol
}

proc legs_of {code} {
    if {$code eq "half"} { return [::mostrim::sar::decode 1 1 0] }
    ::mostrim::sar::code_to_legs $code
}

proc fmt {x} { format %.3f $x }

# ---- figures: memory, bit weights, range and band at one corner

proc figures {name corner dir reltol} {
    set s [session $name $corner $dir $reltol]
    set t0 [clock milliseconds]
    ::mostrim::decide::offset $s [legs_of 0] 200.0
    ::mostrim::decide::offset $s [legs_of 0] -200.0

    # coarse flips set the brackets
    # a trim whose code 31 lies beyond the bisection's ends is bracketed from code 8
    set o0 [dict get [::mostrim::decide::near $s [legs_of 0] 0.0 -below 8 -above 8 -resolution 0.5] offset_mv]
    if {[catch {
        set o31 [dict get [::mostrim::decide::near $s [legs_of 31] [expr {$o0 + 60}] -below 60 -above 60 \
            -resolution 0.5] offset_mv]
        set lsb [expr {($o31 - $o0) / 31.0}]
    } msg]} {
        puts "coarse $name $corner code 31 failed: [lindex [split $msg \n] 0]"
        set o8 [dict get [::mostrim::decide::near $s [legs_of 8] [expr {$o0 + 20}] -below 20 -above 20 \
            -resolution 0.5] offset_mv]
        set lsb [expr {($o8 - $o0) / 8.0}]
    }
    puts "coarse $name $corner off0 = [fmt $o0] lsb = [fmt $lsb]"

    set res [dict create]
    set codes {0 1 2 4 8 15 16 31 -31 half}
    if {[info exists ::env(TRIM_STUDY_CODES)]} { set codes $::env(TRIM_STUDY_CODES) }
    foreach code $codes {
        set c [expr {$code eq "half" ? 0.5 : $code}]
        set guess [expr {$o0 + $lsb * $c}]
        if {[catch {::mostrim::decide::memory $s [legs_of $code] $guess -below 1.5 -above 1.5 \
                -resolution 0.05} m]} {
            puts "code $code failed: [lindex [split $m \n] 0]"
            set failed 1
            continue
        }
        dict set res $code $m
        puts "code $code after1 = [fmt [dict get $m after1]] after0 = [fmt [dict get $m after0]]\
memory = [fmt [dict get $m memory_mv]] band = [fmt [dict get $m band_mv]]"
        flush stdout
    }
    set mem 0.0; set band 0.0
    dict for {code m} $res {
        set mem [expr {max($mem, [dict get $m memory_mv])}]
        set band [expr {max($band, [dict get $m band_mv])}]
    }
    if {[info exists failed] || [llength $codes] < 10} {
        ::mostrim::decide::close $s
        puts "result $name $corner partial memory_mv = [fmt $mem] band_mv = [fmt $band] codes = {[dict keys $res]}"
        return
    }
    set c0 [dict get $res 0 centre]
    set w {}
    foreach code {1 2 4 8 16 half} { lappend w [fmt [expr {[dict get $res $code centre] - $c0}]] }
    set rp [expr {[dict get $res 31 centre] - $c0}]
    set rn [expr {$c0 - [dict get $res -31 centre]}]
    set s1516 [expr {[dict get $res 16 centre] - [dict get $res 15 centre]}]
    # steps at the carries, from the weights if the bits add
    lassign [lmap x [lrange $w 0 4] {expr {$x}}] w1 w2 w4 w8 w16
    set carries [list [expr {$w1}] [expr {$w2 - $w1}] [expr {$w4 - $w2 - $w1}] \
        [expr {$w8 - $w4 - $w2 - $w1}] [expr {$w16 - $w8 - $w4 - $w2 - $w1}]]
    set step [expr {max(abs($s1516), [tcl::mathfunc::max {*}[lmap x $carries {expr {abs($x)}}]])}]
    set n [::mostrim::decide::cycles $s]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::mostrim::decide::close $s
    puts "result $name $corner memory_mv = [fmt $mem] band_mv = [fmt $band]\
weights = {$w} lsb_mv = [fmt [expr {($rp + $rn) / 62.0}]] range_pos_mv = [fmt $rp]\
range_neg_mv = [fmt $rn] step_15_16_mv = [fmt $s1516]\
carry_steps = {[lmap x $carries {fmt $x}]} step_est_mv = [fmt $step]\
cycles = $n s_per_cycle = [format %.3f [expr {$secs / $n}]]"
}

# ---- sweep: offset at every code, each probe following the one before

proc sweep {name corner dir reltol} {
    set s [session $name $corner $dir $reltol]
    set t0 [clock milliseconds]
    ::mostrim::decide::offset $s [legs_of 0] 200.0
    set o0 [dict get [::mostrim::decide::near $s [legs_of 0] 0.0 -below 8 -above 8 -resolution 0.5] offset_mv]
    set o31 [dict get [::mostrim::decide::near $s [legs_of 31] [expr {$o0 + 60}] -below 60 -above 60 \
        -resolution 0.5] offset_mv]
    set lsb [expr {($o31 - $o0) / 31.0}]
    set offsets [dict create]
    set band 0.0
    set prev ""
    for {set code -31} {$code <= 31} {incr code} {
        set guess [expr {$prev eq "" ? $o0 - 31 * $lsb : $prev + $lsb}]
        set r [::mostrim::decide::near $s [legs_of $code] $guess -below 1.5 -above 1.5]
        set prev [dict get $r offset_mv]
        dict set offsets $code $prev
        set band [expr {max($band, [dict get $r band_mv])}]
        puts "code $code offset = [fmt $prev] band = [fmt [dict get $r band_mv]]"
        flush stdout
    }
    set f [::mostrim::decide::sweep_figures $offsets]
    set n [::mostrim::decide::cycles $s]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::mostrim::decide::close $s
    puts "result $name $corner lsb_mv = [fmt [dict get $f lsb_mv]]\
range_pos_mv = [fmt [dict get $f range_positive_mv]] range_neg_mv = [fmt [dict get $f range_negative_mv]]\
step_max_mv = [fmt [dict get $f step_max_mv]] step_at = [dict get $f step_max_code]\
band_mv = [fmt $band] cycles = $n s_per_cycle = [format %.3f [expr {$secs / $n}]]"
}

# ---- offsets at a few codes, wide brackets (exploration)

proc offsets {name corner dir codes reltol} {
    set s [session $name $corner $dir $reltol]
    ::mostrim::decide::offset $s [legs_of 0] 200.0
    foreach code $codes {
        set r [::mostrim::decide::near $s [legs_of $code] 0.0 -below 50 -above 50]
        puts "offset $name $corner code $code = [fmt [dict get $r offset_mv]] band = [fmt [dict get $r band_mv]]"
        flush stdout
    }
    ::mostrim::decide::close $s
}

# ---- cost: seconds a cycle on a fixed probe sequence

proc cost {name corner dir reltol} {
    set s [session $name $corner $dir $reltol]
    set t0 [clock milliseconds]
    foreach v {200 -200 10 -10 5 -5 2 -2 1 -1 0.5 -0.5 0.2 -0.2 0.1 -0.1} {
        ::mostrim::decide::offset $s [legs_of 0] $v
        ::mostrim::decide::offset $s [legs_of 16] [expr {$v + 30}]
    }
    set n [::mostrim::decide::cycles $s]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::mostrim::decide::close $s
    puts "result $name $corner reltol = $reltol cycles = $n s_per_cycle = [format %.3f [expr {$secs / $n}]]"
}

# ---- plain decks: energy a cycle and the loads on S, SB and SAE

proc deck_files {name corner dir} {
    global root
    file mkdir $dir
    set netlist [file join $dir leaves.spice]
    if {$name eq "schematic"} {
        set t ""
        foreach c {mostrim_sa mostrim_trim} {
            set f [open [file join $::netlist_dir $c.spice] r]; append t [read $f]; close $f
        }
        set f [open $::pchmux r]; append t [read $f]; close $f
        set f [open $netlist w]; puts -nonewline $f $t; close $f
    } else {
        leaves $name $netlist
    }
    set cells {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1}
    if {![catch {::mostrim::kitcells::write [concat $cells sky130_fd_sc_hd__dlygate4sd1_1] \
            [file join $dir kitcells.spice]} kit]} {
        return [list [header $corner [file join $dir header.spice]] $netlist $kit]
    }
    set kit [::mostrim::kitcells::write $cells [file join $dir kitcells.spice]]
    set delay [kit_delay [file join $dir kitdelay.spice]]
    list [header $corner [file join $dir header.spice]] $netlist "$kit\n.include $delay"
}

# wire loads on DL, DLB, S and SB as the column netlist estimates them
proc wire_loads {{names {DL dl DLB dlb S s SB sb}}} {
    global root
    set f [open [file join $root cells mostrim_column.spice] r]; set t [read $f]; close $f
    set out ""
    foreach n {DL DLB S SB} {
        if {![regexp -line "^Cw$n $n VSS (\\S+)" $t -> c]} { error "wire_loads: no Cw$n in the column netlist" }
        append out "Cw$n [dict get $names $n] 0 $c\n"
    }
    return $out
}

proc code_sources {code} {
    set legs [legs_of $code]
    set t ""
    foreach {k v} [::mostrim::decide::LegLevels $legs] {
        set n [string range $k 1 end]
        append t "V$n $n 0 [expr {$v ? "{vdd}" : 0}]\n"
    }
    return $t
}

proc run_deck {path} {
    set spi [file join [file dirname $path] spi]
    file mkdir $spi
    set f [open [file join $spi .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set ::env(SPICE_USERINIT_DIR) $spi
    set out [exec ngspice -b $path 2>@1]
    set f [open [file rootname $path].log w]; puts $f $out; close $f
    return "$out\n"
}

proc energy {name corner dir code split_mv} {
    lassign [deck_files $name $corner $dir] h n kit
    set bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
    set t "* energy a cycle of the sense core, $name $corner code $code\n"
    append t ".include $h\n.include $n\n.include $kit\n"
    append t "Xsa dl dlb sae_a q qb s sb tail vdd_sa 0 mostrim_sa\n"
    append t "Xtr s sb tail [join $bits] 0 vdd_sa mostrim_trim\n"
    append t "Xpm bl0 blb0 bl1 blb1 dl dlb pch_a 0 vdd_pm vdd_pm mostrim_pchmux\n"
    append t "Xlnq q 0 0 vdd_lat vdd_lat q_b sky130_fd_sc_hd__inv_1\n"
    append t "Xlnqb qb 0 0 vdd_lat vdd_lat qb_b sky130_fd_sc_hd__inv_1\n"
    append t "Xls q qb_b sae_a 0 0 vdd_lat vdd_lat set_b sky130_fd_sc_hd__nand3_1\n"
    append t "Xlr qb q_b sae_a 0 0 vdd_lat vdd_lat rst_b sky130_fd_sc_hd__nand3_1\n"
    append t "Xld sae_a 0 0 vdd_lat vdd_lat sae_d sky130_fd_sc_hd__dlygate4sd1_1\n"
    append t "Xlc sae_a sae_d 0 0 vdd_lat vdd_lat clr_b sky130_fd_sc_hd__or2_1\n"
    append t "Xlq set_b hq 0 0 vdd_lat vdd_lat sa_q sky130_fd_sc_hd__nand2_1\n"
    append t "Xlhq sa_q clr_b 0 0 vdd_lat vdd_lat hq sky130_fd_sc_hd__nand2_1\n"
    append t "Xlqb rst_b hqb 0 0 vdd_lat vdd_lat sa_qb sky130_fd_sc_hd__nand2_1\n"
    append t "Xlhqb sa_qb clr_b 0 0 vdd_lat vdd_lat hqb sky130_fd_sc_hd__nand2_1\n"
    append t [wire_loads]
    append t "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    foreach b {bl0 blb0 bl1 blb1} { append t "Cb$b $b 0 12f\n" }
    foreach v {sa pm sae pch lat} { append t "V$v vdd_$v 0 {vdd}\n" }
    append t "Vpchs pch_s 0 pulse({vdd} 0 0.2n 50p 50p 2.75n 10n)\n"
    append t "Xbpch pch_s 0 0 vdd_pch vdd_pch pch_a sky130_fd_sc_hd__buf_4\n"
    append t "Vsaes sae_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)\n"
    append t "Xbsae sae_s 0 0 vdd_sae vdd_sae sae_a sky130_fd_sc_hd__buf_4\n"
    append t [code_sources $code]
    # split applied after the precharge: cycles 0 and 2 lower BLB0, 1 and 3 lower BL0
    set v [expr {$split_mv * 1e-3}]
    set pl "0 {vdd}"; set plb "0 {vdd}"
    for {set k 0} {$k < 4} {incr k} {
        set a [expr {$k * 10 + 3.1}]; set b [expr {$k * 10 + 9.9}]
        set low "{vdd-$v}"
        if {$k % 2} { set which pl } else { set which plb }
        append $which " ${a}n {vdd} [expr {$a + 0.05}]n $low ${b}n $low [expr {$b + 0.05}]n {vdd}"
    }
    append t "Vsl sl 0 pwl($pl)\nRsl sl bl0 2k\nVslb slb 0 pwl($plb)\nRslb slb blb0 2k\n"
    append t ".options reltol=1e-4\n.ic v(sa_q)=0 v(sa_qb)=0\n"
    append t ".control\ntran 10p 40n\n"
    foreach v {sa pm sae pch lat} {
        append t "meas tran q_$v integ i(v$v) from=20n to=40n\n"
        append t "let e_$v = -q_$v * $[list &vdd] * 0.5e15\nprint e_$v\n"
    }
    append t "meas tran q1 find v(sa_q) at=29.9n\nmeas tran q2 find v(sa_q) at=39.9n\n"
    append t ".endc\n.end\n"
    set t [string map [list "$[list &vdd]" "\$&vdd_v"] $t]
    set t [string map [list ".control\n" ".control\nlet vdd_v = [lindex [dict get $::corners $corner] 1]\n"] $t]
    set path [file join $dir energy.cir]
    set f [open $path w]; puts -nonewline $f $t; close $f
    set d [::mostrim::ngspice::figures [run_deck $path]]
    set tot 0.0
    foreach v {sa pm sae pch lat} { set tot [expr {$tot + [dict get $d e_$v]}] }
    puts "result $name $corner code $code energy_fj: sa+trim = [format %.1f [dict get $d e_sa]]\
pchmux = [format %.1f [dict get $d e_pm]] sae_buf = [format %.1f [dict get $d e_sae]]\
pch_buf = [format %.1f [dict get $d e_pch]] out_latch = [format %.1f [dict get $d e_lat]]\
total = [format %.1f $tot] sa_q = [format %.2f [dict get $d q1]] [format %.2f [dict get $d q2]]"
}

# capacitance seen by an AC source on a node, averaged over the node's swing 0..VDD
proc loads {name corner dir code} {
    lassign [deck_files $name $corner $dir] h n kit
    set vdd [lindex [dict get $::corners $corner] 1]
    set bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
    set res {}
    foreach node {s sb sae} {
        set t "* load on $node, $name $corner code $code\n.include $h\n.include $n\n"
        if {$node eq "sae"} {
            append t "Vs s 0 {vdd}\nVsb sb 0 {vdd}\nVsae sae 0 0 ac 1\n"
        } else {
            set other [expr {$node eq "s" ? "sb" : "s"}]
            append t "Vx $node 0 {vdd} ac 1\nVdx d$node 0 {vdd}\nVdo d$other 0 {vdd}\nVsae sae 0 0\n"
        }
        append t [wire_loads {DL ds DLB dsb S s SB sb}]
        append t "Xsa ds dsb sae q qb s sb tail vdd 0 mostrim_sa\n"
        append t "Xtr s sb tail [join $bits] 0 vdd mostrim_trim\n"
        append t "Vdd vdd 0 {vdd}\nCq q 0 2f\nCqb qb 0 2f\n"
        if {$node eq "sae"} { append t "Vds ds 0 {vdd}\nVdsb dsb 0 {vdd}\n" }
        append t [code_sources $code]
        set src [expr {$node eq "sae" ? "vsae" : "vx"}]
        append t ".control\nlet csum = 0\n"
        set pts 10
        for {set i 0} {$i <= $pts} {incr i} {
            set v [expr {$vdd * $i / $pts}]
            append t "alter $src dc=$v\n"
            if {$node ne "sae"} { append t "alter vdx dc=$v\n" }
            append t "ac lin 1 10meg 10meg\n"
            set wt [expr {($i == 0 || $i == $pts) ? 0.5 : 1.0}]
            append t "let csum = csum + $wt * abs(imag(i($src)))\n"
        }
        append t "let c_$node = csum / $pts / (2 * 3.14159265 * 1e7) * 1e15\nprint c_$node\n.endc\n.end\n"
        set path [file join $dir load_$node.cir]
        set f [open $path w]; puts -nonewline $f $t; close $f
        set d [::mostrim::ngspice::figures [run_deck $path]]
        lappend res c_$node = [format %.1f [dict get $d c_$node]]
    }
    puts "result $name $corner code $code loads_ff: [join $res]"
}

# ---- main

set ::netlist_dir [file join $root build cells]
set ::pchmux [file join $root build cells mostrim_pchmux.spice]
if {[info exists ::env(TRIM_STUDY_PCHMUX)]} { set ::pchmux $::env(TRIM_STUDY_PCHMUX) }
if {[info exists ::env(TRIM_STUDY_NETLISTS)]} { set ::netlist_dir $::env(TRIM_STUDY_NETLISTS) }

if {[llength $argv] < 4} {
    puts stderr "usage: trim_study.tcl COMMAND CANDIDATE CORNER RUN_DIR ?ARG?"
    exit 2
}
lassign $argv command name corner dir arg arg2
if {![dict exists $corners $corner]} { puts stderr "unknown corner $corner"; exit 2 }
switch -- $command {
    figures { figures $name $corner $dir [expr {$arg eq "" ? 1e-5 : $arg}] }
    sweep   { sweep $name $corner $dir [expr {$arg eq "" ? 1e-5 : $arg}] }
    cost    { cost $name $corner $dir [expr {$arg eq "" ? 1e-5 : $arg}] }
    energy  { energy $name $corner $dir [expr {$arg eq "" ? 0 : $arg}] 30 }
    loads   { loads $name $corner $dir [expr {$arg eq "" ? 0 : $arg}] }
    leaves  { file mkdir $dir; leaves $name [file join $dir leaves.spice] }
    offsets { offsets $name $corner $dir $arg [expr {$arg2 eq "" ? 1e-4 : $arg2}] }
    default { puts stderr "unknown command $command"; exit 2 }
}
