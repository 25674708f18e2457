#!/usr/bin/env tclsh
# Column bench: the whole column on transistors with mostrim_cal (Icarus, in ngspice's
# d_cosim) acting. Reset, calibrate with hostile ext_sel_b/ext_we/ext_pch_b/ext_sae, then
# write opposite data to two rows of both columns and read all four cells; two of the reads
# come right after a write of the opposite value on the same bitlines.
#
# Sense enable is referred to the bitline split (design review DR-1): SAE must cross VDD/2 at
# the sense amplifier's own pin when the selected bitline split first reaches 30 mV. Icarus
# can't be restarted inside one ngspice run, so the launch is found over several runs under
# the same seed: cheap timing runs (the same transistors and operations, the logic's
# pass-through replaced by the same bridges and a digital buffer of its delay) move each
# read's launch by the time SAE landed after t(30 mV); then full runs with the logic, at
# most three, each correcting the launch by its own error. The split is checked in the full
# run. WL falls as SAE rises (their overlap is printed).
# A read whose split at SAE lies outside 29..31 mV after the launch search is a failed
# read (read_ok = 0, split_ok = 0).
#
# Prints: read_ok (1 when calibration finished, every split at SAE lay within 29..31 mV
# and all four reads are right), split_ok, cal_cycles,
# code, sign, mag, split_min_mv/split_max_mv (selected bitline split as SAE crosses),
# ssb_min_mv (smallest |S-SB| at that moment), wl_overlap_max_ps, latch_margin_ns (the
# least time from a calibration sampling edge to the output latch's next change).
#
# Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD)
# or by hand with those set. Exits non-zero when a simulation or a measurement fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib ngspice.tcl]
source [file join $here lib kitcells.tcl]
source [file join $here lib sar.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { puts stderr "column: $v is not set"; exit 2 }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]

# ---- the calibration logic, compiled for d_cosim (ivlng) with the decode table's full path
set vvp [file join $dir mostrim_cal.vvp]
exec iverilog -g2012 -o $vvp -P mostrim_cal.DECODE_MEM="[file join $root rtl mostrim_decode.mem]" \
    [file join $root rtl mostrim_cal.sv]

# ---- timing (ns)
set tclk 10.0          ;# 100 MHz; rising edges at 5, 15, 25 ...
set trst 12.0          ;# rst_n released
set t0 230.0           ;# first array operation; calibration (done at 216 ns) must end by then
set t0c 10.0           ;# first array operation of the timing runs (no calibration)
set edge 0.05          ;# edges of the bench's sources (ns)
# operations: {w row col data} or {r row col expected}
set ops {
    {w 0 0 1} {w 1 0 0} {r 0 0 1}
    {w 0 1 0} {w 1 1 1} {r 0 1 0}
    {r 1 0 0} {r 1 1 1}
}

# A digital waveform as PWL points: transitions {time level} with the bench's edge.
proc pwl {init changes {e {}}} {
    global vdd edge
    if {$e eq ""} { set e $edge }
    set pts [list 0 [expr {$init * $vdd}]]
    set level $init
    foreach {t l} $changes {
        if {$l == $level} continue
        lappend pts [format %.4fn $t] [expr {$level * $vdd}] [format %.4fn [expr {$t + $e}]] [expr {$l * $vdd}]
        set level $l
    }
    return "pwl([join $pts { }])"
}

# ---- the deck for a given set of SAE launch times and WL fall times (one per read)
# mode full: the logic in d_cosim calibrates first, then the array operations from t0.
# mode timing: the same transistors with no logic, the operations from t0c, the logic's
# outputs held at their values after calibration (code 0) and SAE through bridges and a
# digital buffer of the d_cosim's own delay. It finds each read's SAE launch cheaply; the
# full run then checks the split at SAE itself.
proc deck {mode rel {code 0}} {
    global vdd t0 t0c tclk trst ops vvp root edge
    set base [expr {$mode eq "full" ? $t0 : $t0c}]
    # the timing runs hold the same operations (the writes leave the bitlines' history)
    set run $ops
    set tstop [expr {$base + $tclk * [llength $run] + 1.0}]
    set ch(pch) {}; set ch(sel0) {}; set ch(sel1) {}; set ch(we0) {}; set ch(we1) {}
    set ch(sae) {}; set ch(d) {}; set ch(wl0) {}; set ch(wl1) {}
    if {$mode eq "full"} {
        # hostile array inputs during calibration: the logic must own the column until cal_done
        lappend ch(sel0) 20 0 60 1 100 0 140 1
        lappend ch(sel1) 20 0 80 0 120 1
        lappend ch(we0) 30 1 150 0
        lappend ch(we1) 40 1 170 0
        lappend ch(pch) 35 1 130 0 160 1 185 0
        lappend ch(sae) 50 1 55 0 105 1 108 0 172 1 180 0
    }
    set k 0
    set meas {}
    foreach op $run {
        lassign $op kind row col val
        set T [expr {$base + $tclk * [lsearch -exact $run $op]}]
        if {$kind eq "w"} {
            lappend ch(d) [expr {$T + 0.2}] $val
            lappend ch(pch) [expr {$T + 0.5}] 1 [expr {$T + 6.5}] 0
            lappend ch(we$col) [expr {$T + 1.0}] 1 [expr {$T + 5.0}] 0
            lappend ch(wl$row) [expr {$T + 1.5}] 1 [expr {$T + 4.5}] 0
        } else {
            set tl [expr {$T + [lindex $rel $k]}]
            lappend ch(sel$col) [expr {$T + 0.2}] 0 [expr {$T + 6.0}] 1
            lappend ch(pch) [expr {$T + 1.0}] 1 [expr {$T + 6.5}] 0
            # the row select ends while SAE is still high; SAE itself cuts the word line off
            lappend ch(wl$row) [expr {$T + 1.2}] 1 [expr {$tl + 2.0}] 0
            lappend ch(sae) $tl 1 [expr {$tl + 3.0}] 0
            set tw [expr {$T + 1.2}]
            lappend meas "let vd$k = [expr {$val ? "v(xcol.bl$col)-v(xcol.blb$col)" : "v(xcol.blb$col)-v(xcol.bl$col)"}]" \
                "meas tran t30_$k when vd$k=0.03 rise=1 td=${tw}n" \
                "meas tran tsae_$k when v(sae_a)=[expr {$vdd / 2}] rise=1 td=${tw}n" \
                "meas tran twl_$k when v(wl_a$row)=[expr {$vdd / 2}] fall=1 td=${tw}n" \
                "meas tran split_$k find vd$k when v(sae_a)=[expr {$vdd / 2}] rise=1 td=${tw}n" \
                "let vs$k = [expr {$val ? "v(xcol.s)-v(xcol.sb)" : "v(xcol.sb)-v(xcol.s)"}]" \
                "meas tran ssb_$k find vs$k when v(sae_a)=[expr {$vdd / 2}] rise=1 td=${tw}n" \
                "meas tran q_$k find v(sa_qb) at=[expr {$T + 9.5}]n"
            incr k
        }
    }
    set text "* Mostrim column bench (generated by benches/column.tcl)\n"
    append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root cells mostrim_column.spice]\n"
    append text ".include [::mostrim::kitcells::write {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__buf_1} [file join [file dirname $vvp] kitcells.spice]]\n"
    append text "VDD vdd 0 [expr {$vdd}]\n"
    if {$mode eq "full"} {
        # clock and reset into the logic, with real edges
        append text "Vclk clk 0 pulse(0 $vdd 5n 50p 50p 4.95n 10n)\n"
        append text "Vrst rst_n 0 [pwl 0 [list $trst 1]]\n"
    }
    # ext_sae is a logic input with a sharp edge, so that its bridge fires within a
    # picosecond of the launch; the edge at the column's SAE pin is the kit buffer's
    append text "Vesae ext_sae 0 [pwl 0 $ch(sae) 0.002]\n"
    append text "Vepch ext_pch_b 0 [pwl 0 $ch(pch)]\n"
    append text "Vesel0 ext_sel0_b 0 [pwl 1 $ch(sel0)]\n"
    append text "Vesel1 ext_sel1_b 0 [pwl 1 $ch(sel1)]\n"
    append text "Vewe0 ext_we0 0 [pwl 0 $ch(we0)]\n"
    append text "Vewe1 ext_we1 0 [pwl 0 $ch(we1)]\n"
    append text "Vd d_s 0 [pwl 0 $ch(d)]\n"
    append text "Vwl0 wlb_s0 0 [pwl 1 [concat {*}[lmap {t l} $ch(wl0) {list $t [expr {1 - $l}]}]]]\n"
    append text "Vwl1 wlb_s1 0 [pwl 1 [concat {*}[lmap {t l} $ch(wl1) {list $t [expr {1 - $l}]}]]]\n"
    # The array's row drivers: a kit NOR of the row's select (active low) and SAE at the
    # sense amplifier's pin, so a word line falls as SAE rises (the array's self-timed
    # word-line cut-off); their overlap is printed. A word line also carries the rest of
    # its row: 62 more columns of two pass-gate gates (0.42 x 0.15 um, about 0.5 fF each)
    # and about 120 um of wire, 100 fF in all, so its edges are the array's.
    # The cut-off comes through a kit buffer, which sets the largest overlap of WL and SAE.
    append text "Xwlcut sae_a 0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1\n"
    foreach r {0 1} {
        append text "Xrow$r wlb_s$r sae_wl 0 0 vdd vdd wl_a$r sky130_fd_sc_hd__nor2_4\nCrow$r wl_a$r 0 100f\n"
    }
    # the data input through a kit buffer
    append text "Xbd_a d_s 0 0 vdd vdd d_a sky130_fd_sc_hd__buf_4\n"
    # the logic in d_cosim, through bridges with set delays
    append text ".model adcb adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1e-12 fall_delay=1e-12\n"
    append text ".model dacb dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=5e-11 t_fall=5e-11\n"
    set ins {clk rst_n sa_q sa_qb ext_sae ext_pch_b ext_sel1_b ext_sel0_b ext_we1 ext_we0}
    set outs {sae pch_b sel1_b sel0_b we1 we0 tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr sign mag4 mag3 mag2 mag1 mag0 cal_done}
    if {$mode eq "full"} {
        append text ".model cal d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-11\n"
        append text "abi \[[join $ins]\] \[[join [lmap n $ins {set n ${n}_d}]]\] adcb\n"
        append text "acal \[[join [lmap n $ins {set n ${n}_d}]]\] \[[join [lmap n $outs {set n ${n}_d}]]\] cal\n"
        append text "abo \[[join [lmap n $outs {set n ${n}_d}]]\] \[[join [lmap n $outs {set n ${n}_r}]]\] dacb\n"
    } else {
        append text ".model dbuf d_buffer rise_delay=1e-11 fall_delay=1e-11\n"
        # the signals that the logic passes after cal_done, through the same bridges
        foreach {n e} {sae ext_sae pch_b ext_pch_b sel1_b ext_sel1_b sel0_b ext_sel0_b we1 ext_we1 we0 ext_we0} {
            append text "abi$n \[$e\] \[${e}_d\] adcb\nabuf$n ${e}_d ${n}_d dbuf\nabo$n \[${n}_d\] \[${n}_r\] dacb\n"
        }
        # the trim code: the one the full run found, once there has been one
        set legs [::mostrim::sar::code_to_legs $code]
        foreach n [lrange $outs 6 end] {
            set v 0
            if {[regexp {^(t[lr])(\d)$} $n -> side b]} { set v [expr {([dict get $legs $side] >> $b) & 1}] }
            if {$n in {hl hr}} { set v [dict get $legs $n] }
            append text "Vx$n ${n}_r 0 [expr {$v * $vdd}]\n"
        }
    }
    # kit buffers from the logic to the column (real drive), and to the observed outputs
    foreach n $outs {
        set cell [expr {$n in {sae pch_b} ? "sky130_fd_sc_hd__buf_4" : "sky130_fd_sc_hd__buf_2"}]
        append text "Xb$n ${n}_r 0 0 vdd vdd ${n}_a $cell\n"
    }
    # the column; rows 2..15 held low by the array's row decoder
    set wl {wl_a0 wl_a1}
    for {set r 2} {$r < 16} {incr r} { lappend wl 0 }
    append text "Xcol [join $wl] pch_b_a sel0_b_a sel1_b_a we0_a we1_a d_a sae_a tl4_a tl3_a tl2_a tl1_a tl0_a\
 tr4_a tr3_a tr2_a tr1_a tr0_a hl_a hr_a sa_q sa_qb vdd 0 mostrim_column\n"
    # the logic's input pins load the output latch like a flop's D pin would
    append text "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    # bit cells start from a known state (rows 0 and 1 hold the opposite of what is written)
    set ic {}
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            set q [expr {($r + $c) % 2}]
            lappend ic "v(xcol.xc${c}r$r.q)=[expr {$q * $vdd}]" "v(xcol.xc${c}r$r.qb)=[expr {(1 - $q) * $vdd}]"
        }
    }
    lappend ic "v(sa_q)=0" "v(sa_qb)=$vdd"
    append text ".ic [join $ic]\n"
    append text ".options klu\n.control\nset num_threads=1\ntran 20p ${tstop}n 0 200p\n"
    append text [join $meas \n]\n
    if {$mode eq "full"} {
        append text "meas tran tdone when v(cal_done_a)=[expr {$vdd / 2}] rise=1\n"
        foreach b {sign mag4 mag3 mag2 mag1 mag0} {
            append text "meas tran b_$b find v(${b}_a) at=[expr {$t0 - 5}]n\n"
        }
        append text "wrdata [file join [file dirname $vvp] wave.txt] v(clk) v(rst_n) v(cal_done_a) v(sa_q) v(sa_qb) v(sae_a)\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc simulate {name mode rel {code 0}} {
    global dir
    set deckfile [file join $dir $name.cir]
    set f [open $deckfile w]; puts -nonewline $f [deck $mode $rel $code]; close $f
    if {[catch {exec ngspice -b $deckfile 2>@1} out]} {
        # ngspice returns non-zero on errors; the text says why, and figures rejects it
    }
    append out \n
    set f [open [file join $dir $name.log] w]; puts $f $out; close $f
    return $out
}

# One pass: run, read the figures, and move each read's launch (relative to its cycle) by
# the time SAE landed after t(30 mV). Returns {all-splits-within-lo..hi new-launches}.
proc pass {name mode rel names lo hi {code 0}} {
    global fig nreads corner dir
    set out [simulate $name $mode $rel $code]
    if {[catch {set fig [::mostrim::ngspice::figures $out $names]} err]} {
        puts stderr "column: run $name at $corner failed: $err (see [file join $dir $name.log])"
        exit 1
    }
    set ok 1
    set new {}
    for {set k 0} {$k < $nreads} {incr k} {
        set split [expr {1000 * [dict get $fig split_$k]}]
        if {$split < $lo || $split > $hi} { set ok 0 }
        set err [expr {([dict get $fig tsae_$k] - [dict get $fig t30_$k]) * 1e9}]
        lappend new [expr {[lindex $rel $k] - $err}]
    }
    return [list $ok $new]
}

set nreads 0
foreach op $ops { if {[lindex $op 0] eq "r"} { incr nreads } }
set names {}
for {set k 0} {$k < $nreads} {incr k} { lappend names t30_$k tsae_$k twl_$k split_$k ssb_$k q_$k }

# ---- timing runs: SAE first late enough to see t(30 mV), then moved onto it
set rel [lrepeat $nreads 2.2]
set ok 0
for {set n 1} {$n <= 5 && !$ok} {incr n} {
    lassign [pass timing$n timing $rel $names 29.5 30.5] ok next
    if {$n == 1} { set ok 0 }
    if {!$ok} { set rel $next }
}
# ---- full runs: calibration by the logic, then the same launches; the split is checked
# here. The full run's own history (calibration, the trim code) can move t(30 mV) by a
# picosecond or two from the timing runs'; a miss moves the launch by the full run's own
# error, at most twice.
lappend names tdone b_sign b_mag4 b_mag3 b_mag2 b_mag1 b_mag0
set runs [expr {$n - 1}]
for {set pass 1} {$pass <= 3} {incr pass} {
    lassign [pass run$pass full $rel $names 29.0 31.0] ok next
    incr runs
    if {$ok} break
    set rel $next
}
# A read whose split at SAE still misses 29..31 mV is not a read at the specified point:
# the run says so (split_ok = 0) and counts as a failed read (read_ok = 0).
set split_ok $ok
if {!$ok} {
    puts stderr "column: at $corner the split at SAE missed 29..31 mV after $runs runs"
    for {set k 0} {$k < $nreads} {incr k} { puts stderr "  read $k: split [expr {1000 * [dict get $fig split_$k]}] mV" }
}

# ---- figures
set reads_ok 1
set smin 1e9; set smax -1e9; set ssbmin 1e9; set ovmax -1e9
set k 0
foreach op $ops {
    if {[lindex $op 0] ne "r"} continue
    set got [expr {[dict get $fig q_$k] > $vdd / 2 ? 1 : 0}]
    if {$got != [lindex $op 3]} { set reads_ok 0 }
    set s [expr {1000 * [dict get $fig split_$k]}]
    set smin [expr {min($smin, $s)}]; set smax [expr {max($smax, $s)}]
    set ssbmin [expr {min($ssbmin, 1000 * [dict get $fig ssb_$k])}]
    set ovmax [expr {max($ovmax, 1e12 * ([dict get $fig twl_$k] - [dict get $fig tsae_$k]))}]
    incr k
}

# calibration cycles and the output latch's margin, from the written waveforms
set f [open [file join $dir wave.txt]]; set rows [split [string trim [read $f]] \n]; close $f
if {[llength $rows] < 100} { puts stderr "column: waveform file too short"; exit 1 }
set half [expr {$vdd / 2}]
set prev {}
set edges {}; set trel {}; set tdone {}; set changes {}
foreach row $rows {
    set w [regexp -all -inline {\S+} $row]
    if {[llength $w] != 12} { puts stderr "column: unparsed waveform line: $row"; exit 1 }
    lassign $w t clk - rst - done - q - qb - sae
    if {$prev ne ""} {
        lassign $prev pt pclk prst pdone pq pqb
        if {$pclk < $half && $clk >= $half} { lappend edges $t }
        if {$trel eq "" && $prst < $half && $rst >= $half} { set trel $t }
        if {$tdone eq "" && $pdone < $half && $done >= $half} { set tdone $t }
        if {($pq < $half) != ($q < $half) || ($pqb < $half) != ($qb < $half)} { lappend changes $t }
    }
    set prev [list $t $clk $rst $done $q $qb]
}
if {$trel eq "" || $tdone eq ""} {
    set cycles 999
    set reads_ok 0
} else {
    set cycles 0
    foreach e $edges { if {$e > $trel && $e <= $tdone + 1e-9} { incr cycles } }
    if {$tdone * 1e9 > $t0 - 1.0} { set reads_ok 0 }
}
# least time from a sampling edge during calibration to the next change of the output latch
set margin 1e9
foreach e $edges {
    if {$trel eq "" || $tdone eq "" || $e <= $trel || $e > $tdone} continue
    foreach c $changes { if {$c > $e} { set margin [expr {min($margin, ($c - $e) * 1e9)}]; break } }
}
set sign [expr {[dict get $fig b_sign] > $half ? 1 : 0}]
set mag 0
foreach b {mag4 mag3 mag2 mag1 mag0} { set mag [expr {2 * $mag + ([dict get $fig b_$b] > $half ? 1 : 0)}] }
set code [expr {$sign ? -$mag : $mag}]

puts "read_ok = [expr {$reads_ok && $split_ok}]"
puts "split_ok = $split_ok"
puts "cal_cycles = $cycles"
puts "code = $code"
puts "sign = $sign"
puts "mag = $mag"
puts "split_min_mv = [format %.3f $smin]"
puts "split_max_mv = [format %.3f $smax]"
puts "ssb_min_mv = [format %.3f $ssbmin]"
puts "wl_overlap_max_ps = [format %.1f $ovmax]"
puts "latch_margin_ns = [format %.3f $margin]"
puts "runs = $runs"
