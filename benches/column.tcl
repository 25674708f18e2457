#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# column.tcl  whole column with its calibration logic, on transistors
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib ngspice.tcl]
source [file join $here lib kitcells.tcl]
source [file join $here lib decide.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { puts stderr "column: $v is not set"; exit 2 }
}
set dir    $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]

# ---- calibration logic for d_cosim
set vvp [file join $dir mostrim_cal.vvp]
exec iverilog -g2012 -o $vvp -P mostrim_cal.DECODE_MEM="[file join $root rtl mostrim_decode.mem]" \
    [file join $root rtl mostrim_cal.sv]

# ---- timing (ns)
set tclk   10.0   ;# rising edges at 1, 11, 21 ...
set trst    2.0   ;# rst_n released after the first edge; cal_done rises at 211
set t0    215.0   ;# first operation of the full run
set t0c     2.0   ;# first operation of the timing run
set late    3.2   ;# SAE launch of the first timing run, after t(30 mV) at every corner
set edge    0.05  ;# edges of the bench's sources
set tmax    0.2   ;# largest time step

# operations: {w row col data} or {r row col expected}
set ops {
    {w 0 0 1} {w 1 0 0} {r 0 0 1}
    {w 0 1 0} {w 1 1 1} {r 0 1 0}
    {r 1 0 0} {r 1 1 1}
}
set code_bits {tl4 tl3 tl2 tl1 tl0 tr4 tr3 tr2 tr1 tr0 hl hr}
set shown     {sign mag4 mag3 mag2 mag1 mag0 cal_done}
set kit {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nor2_4
    sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__dlygate4sd1_1}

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

# ---- deck
# full: the logic in d_cosim calibrates, then the operations from t0.
# timing: no logic; its pass-through is the same bridges and a digital buffer of the
# d_cosim's delay, and the code is held. HOLD lists the operations simulated.
proc deck {mode rel code hold} {
    global vdd t0 t0c tclk trst ops vvp root edge tmax code_bits shown kit
    set base [expr {$mode eq "full" ? $t0 : $t0c}]
    foreach n {pch sel0 sel1 we0 we1 sae d wl0 wl1} { set ch($n) {} }
    if {$mode eq "full"} {
        # hostile array inputs during calibration
        lappend ch(sel0) 20 0 60 1 100 0 140 1
        lappend ch(sel1) 20 0 80 0 120 1
        lappend ch(we0) 30 1 150 0
        lappend ch(we1) 40 1 170 0
        lappend ch(pch) 35 1 130 0 160 1 185 0
        lappend ch(sae) 50 1 55 0 105 1 108 0 172 1 180 0
    }

    # operations
    set k 0
    set tstop 0
    set meas {}
    set saves {v(sae_a) v(wl_a0) v(wl_a1) v(xcol.bl0) v(xcol.blb0) v(xcol.bl1) v(xcol.blb1)}
    set p 0
    foreach i $hold {
        lassign [lindex $ops $i] kind row col val
        set T [expr {$base + $tclk * $p}]
        incr p
        if {$kind eq "w"} {
            lappend ch(d) [expr {$T + 0.2}] $val
            lappend ch(pch) [expr {$T + 0.5}] 1 [expr {$T + 6.5}] 0
            lappend ch(we$col) [expr {$T + 1.0}] 1 [expr {$T + 5.0}] 0
            lappend ch(wl$row) [expr {$T + 1.5}] 1 [expr {$T + 4.5}] 0
            set tstop [expr {max($tstop, $T + 7.0)}]
            continue
        }
        set tl [expr {$T + [lindex $rel $k]}]
        set tw [expr {$T + 1.2}]
        set sae "v(sae_a)=[expr {$vdd / 2}] rise=1 td=${tw}n"
        lappend ch(sel$col) [expr {$T + 0.2}] 0 [expr {$T + 6.0}] 1
        lappend ch(pch) [expr {$T + 1.0}] 1 [expr {$T + 6.5}] 0
        # the row select ends while SAE is still high; SAE itself cuts the word line off
        lappend ch(wl$row) $tw 1 [expr {$tl + 2.0}] 0
        lappend ch(sae) $tl 1 [expr {$tl + 3.0}] 0
        set bl [expr {$val ? "v(xcol.bl$col)-v(xcol.blb$col)" : "v(xcol.blb$col)-v(xcol.bl$col)"}]
        lappend meas "let vd$k = $bl" \
            "meas tran t30_$k when vd$k=0.03 rise=1 td=${tw}n" \
            "meas tran tsae_$k when $sae" \
            "meas tran split_$k find vd$k when $sae"
        if {$mode eq "full"} {
            set s [expr {$val ? "v(xcol.xsense.s)-v(xcol.xsense.sb)" : "v(xcol.xsense.sb)-v(xcol.xsense.s)"}]
            lappend meas "let vs$k = $s" \
                "meas tran twl_$k when v(wl_a$row)=[expr {$vdd / 2}] fall=1 td=${tw}n" \
                "meas tran ssb_$k find vs$k when $sae" \
                "meas tran q_$k find v(sa_qb) at=[expr {$tl + 3.0}]n" \
                "meas tran qn_$k find v(sa_q) at=[expr {$tl + 3.0}]n" \
                "meas tran qa_$k find v(sa_qb) at=[expr {$tl + 4.0}]n" \
                "meas tran qan_$k find v(sa_q) at=[expr {$tl + 4.0}]n"
        }
        set tstop [expr {max($tstop, $tl + 4.5)}]
        incr k
    }

    set text "* Mostrim column bench (generated by benches/column.tcl)\n"
    append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root cells mostrim_column.spice]\n"
    append text ".include [::mostrim::kitcells::write $kit [file join [file dirname $vvp] kitcells.spice]]\n"

    # column first, so that one seed draws the same sense core as the offset benches;
    # rows 2..15 held low by the array's row decoder
    set wl {wl_a0 wl_a1}
    for {set r 2} {$r < 16} {incr r} { lappend wl 0 }
    append text "Xcol [join $wl] pch_b_a sel0_b_a sel1_b_a we0_a we1_a d_a sae_a\
 [join [lmap n $code_bits {set n ${n}_a}]] sa_q sa_qb vdd 0 mostrim_column\n"
    append text "VDD vdd 0 $vdd\n"
    if {$mode eq "full"} {
        append text "Vclk clk 0 pulse(0 $vdd 1n 50p 50p 4.95n 10n)\n"
        append text "Vrst rst_n 0 [pwl 0 [list $trst 1]]\n"
    }

    # ext_sae has a sharp edge, so that its bridge fires within a picosecond of the
    # launch; the edge at the column's SAE pin is the kit buffer's
    append text "Vesae  ext_sae    0 [pwl 0 $ch(sae) 0.002]\n"
    append text "Vepch  ext_pch_b  0 [pwl 0 $ch(pch)]\n"
    append text "Vesel0 ext_sel0_b 0 [pwl 1 $ch(sel0)]\n"
    append text "Vesel1 ext_sel1_b 0 [pwl 1 $ch(sel1)]\n"
    append text "Vewe0  ext_we0    0 [pwl 0 $ch(we0)]\n"
    append text "Vewe1  ext_we1    0 [pwl 0 $ch(we1)]\n"
    append text "Vd     d_s        0 [pwl 0 $ch(d)]\n"
    append text "Vwl0   wlb_s0     0 [pwl 1 [concat {*}[lmap {t l} $ch(wl0) {list $t [expr {1 - $l}]}]]]\n"
    append text "Vwl1   wlb_s1     0 [pwl 1 [concat {*}[lmap {t l} $ch(wl1) {list $t [expr {1 - $l}]}]]]\n"

    # Row drivers: a kit NOR of the row select and SAE at the sense amplifier's pin, the
    # array's self-timed cut-off, through a kit buffer that sets the largest overlap of
    # WL and SAE. Each word line carries 62 more columns of pass gates and its wire.
    append text "Xwlcut sae_a 0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1\n"
    foreach r {0 1} {
        append text "Xrow$r wlb_s$r sae_wl 0 0 vdd vdd wl_a$r sky130_fd_sc_hd__nor2_4\nCrow$r wl_a$r 0 100f\n"
    }
    append text "Xbd_a d_s 0 0 vdd vdd d_a sky130_fd_sc_hd__buf_4\n"

    # logic
    append text ".model adcb adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1e-12 fall_delay=1e-12\n"
    append text ".model dacb dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=5e-11 t_fall=5e-11\n"
    set ins  {clk rst_n sa_q sa_qb ext_sae ext_pch_b ext_sel1_b ext_sel0_b ext_we1 ext_we0}
    set outs [concat {sae pch_b sel1_b sel0_b we1 we0} $code_bits $shown]
    if {$mode eq "full"} {
        append text ".model cal d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-11\n"
        append text "abi  \[[join $ins]\] \[[join [lmap n $ins {set n ${n}_d}]]\] adcb\n"
        append text "acal \[[join [lmap n $ins {set n ${n}_d}]]\] \[[join [lmap n $outs {set n ${n}_d}]]\] cal\n"
        append text "abo  \[[join [lmap n $outs {set n ${n}_d}]]\] \[[join [lmap n $outs {set n ${n}_r}]]\] dacb\n"
    } else {
        append text ".model dbuf d_buffer rise_delay=1e-11 fall_delay=1e-11\n"
        foreach {n e} {sae ext_sae pch_b ext_pch_b sel1_b ext_sel1_b sel0_b ext_sel0_b we1 ext_we1 we0 ext_we0} {
            append text "abi$n \[$e\] \[${e}_d\] adcb\nabuf$n ${e}_d ${n}_d dbuf\nabo$n \[${n}_d\] \[${n}_r\] dacb\n"
        }
        set legs [::mostrim::sar::code_to_legs $code]
        foreach n $code_bits {
            if {[regexp {^(t[lr])(\d)$} $n -> side b]} {
                set v [expr {([dict get $legs $side] >> $b) & 1}]
            } else {
                set v [dict get $legs $n]
            }
            append text "Vx$n ${n}_r 0 [expr {$v * $vdd}]\n"
        }
    }

    # kit buffers to the column's control inputs
    foreach n {sae pch_b sel1_b sel0_b we1 we0} {
        set cell [expr {$n in {sae pch_b} ? "sky130_fd_sc_hd__buf_4" : "sky130_fd_sc_hd__buf_2"}]
        append text "Xb$n ${n}_r 0 0 vdd vdd ${n}_a $cell\n"
    }
    # code through a logic output's impedance, as in the offset benches
    foreach n $code_bits { append text "R$n ${n}_r ${n}_a 1k\n" }
    # the logic's input pins load the output latch like a flop's D pin would
    append text "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"

    # bit cells start from a known state, rows 0 and 1 the opposite of what is written
    set ic {}
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} { set q($c,$r) [expr {($r + $c) % 2}] }
    }
    for {set i 0} {$i < [llength $ops]} {incr i} {
        lassign [lindex $ops $i] kind row col val
        if {$kind eq "w" && $i ni $hold} { set q($col,$row) $val }
    }
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            lappend ic "v(xcol.xc${c}r$r.q)=[expr {$q($c,$r) * $vdd}]" "v(xcol.xc${c}r$r.qb)=[expr {(1 - $q($c,$r)) * $vdd}]"
        }
    }
    lappend ic "v(sa_q)=0" "v(sa_qb)=$vdd"
    append text ".ic [join $ic]\n"

    if {$mode eq "full"} {
        lappend saves v(xcol.xsense.s) v(xcol.xsense.sb) v(sa_q) v(sa_qb) v(clk) v(rst_n) \
            {*}[lmap n $shown {set n v(${n}_r)}]
    }
    append text ".save [join $saves]\n"
    # bypass: a device whose terminals moved less than the tolerances keeps its last
    # evaluation; a quarter less time, splits within 0.1 mV (doc/notes/run-costs.md)
    append text ".options klu bypass=1\n.control\nset num_threads=1\ntran 20p ${tstop}n 0 ${tmax}n\n"
    append text [join $meas \n]\n
    if {$mode eq "full"} {
        append text "meas tran tdone when v(cal_done_r)=[expr {$vdd / 2}] rise=1\n"
        foreach b [lrange $shown 0 end-1] {
            append text "meas tran b_$b find v(${b}_r) at=[expr {$t0 - 2}]n\n"
        }
        append text "wrdata [file join [file dirname $vvp] wave.txt] v(clk) v(rst_n) v(cal_done_r) v(sa_q) v(sa_qb) v(sae_a)\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# One run; exits when it failed or a figure is missing.
proc simulate {name mode rel code hold names} {
    global dir corner
    set deckfile [file join $dir $name.cir]
    set f [open $deckfile w]; puts -nonewline $f [deck $mode $rel $code $hold]; close $f
    # ngspice returns non-zero on errors; the text says why, and figures rejects it
    catch {exec ngspice -b $deckfile 2>@1} out
    append out \n
    set f [open [file join $dir $name.log] w]; puts $f $out; close $f
    if {[catch {::mostrim::ngspice::figures $out $names} fig]} {
        puts stderr "column: run $name at $corner failed: $fig (see [file join $dir $name.log])"
        exit 1
    }
    return $fig
}

set nreads 0
set every {}
foreach op $ops {
    if {[lindex $op 0] eq "r"} { incr nreads }
    lappend every [llength $every]
}

# deck only: the timing deck is written to MOSTRIM_COLUMN_DECK and nothing is simulated
if {[info exists ::env(MOSTRIM_COLUMN_DECK)]} {
    set f [open $::env(MOSTRIM_COLUMN_DECK) w]
    puts -nonewline $f [deck timing [lrepeat $nreads $late] 0 $every]
    close $f
    exit 0
}

# ---- the cal bench's search on the same sample
# Its deck places the sense core first, as this one places the column: one seed draws
# the same devices. At reltol 1e-4 it found the same code as the cal bench's 1e-5 at
# every corner on the nominal die and samples 1..3, in half the time. The timing runs
# hold its code.
if {[catch {
    set s [::mostrim::decide::open [file join $dir cal] -reltol 1e-4]
    set cal_code [dict get [::mostrim::decide::sar $s] code]
    ::mostrim::decide::close $s
} err]} {
    puts stderr "column: the cal bench's search failed at $corner: $err"
    exit 1
}

# ---- launch
# Every timing run holds every operation, since the operations before a read move its
# t(30 mV). The first fires SAE late and gives t(30 mV) and the SAE path's delay; each
# further run moves each read's launch by the time SAE landed after t(30 mV).
# SAE's own slow edge speeds the bitline before SAE crosses VDD/2, so t(30 mV) follows
# the launch: near the flip each run's error is 0.2-0.36 of the one before (extracted
# leaves, tt and ss_cold). From the second run on, the launch moves 1.35 times the
# error, the sum of that series. In the whole run of 247ffc4 that step took splits of
# up to 42 mV to 28.7..30.7 mV in the next timing run at every corner, and the full run
# after it to 29.8..30.4 mV; so the full run follows the second timing run once every
# split lies within 25..42 mV, and a further timing run only otherwise. The full run
# still judges its own splits (29..31 mV, below).
set names {}
for {set k 0} {$k < $nreads} {incr k} { lappend names t30_$k tsae_$k split_$k }
set rel [lrepeat $nreads $late]
set runs 0
for {set n 1} {$n <= 5} {incr n} {
    set fig [simulate timing$n timing $rel $cal_code $every $names]
    incr runs
    set ok [expr {$n > 1}]
    set gain [expr {$n > 1 ? 1.35 : 1.0}]
    set next {}
    for {set k 0} {$k < $nreads} {incr k} {
        set split [expr {1000 * [dict get $fig split_$k]}]
        if {$split < 25.0 || $split > 42.0} { set ok 0 }
        lappend next [expr {[lindex $rel $k] - $gain * ([dict get $fig tsae_$k] - [dict get $fig t30_$k]) * 1e9}]
    }
    set rel $next
    if {$ok} break
}

# ---- full runs
# A miss moves each launch by 1.35 times the full run's own error, at most twice.
for {set k 0} {$k < $nreads} {incr k} { lappend names twl_$k ssb_$k q_$k qn_$k qa_$k qan_$k }
lappend names tdone b_sign b_mag4 b_mag3 b_mag2 b_mag1 b_mag0
for {set pass 1} {$pass <= 3} {incr pass} {
    set fig [simulate run$pass full $rel $cal_code $every $names]
    incr runs
    set ok 1
    set next {}
    for {set k 0} {$k < $nreads} {incr k} {
        set split [expr {1000 * [dict get $fig split_$k]}]
        if {$split < 29.0 || $split > 31.0} { set ok 0 }
        lappend next [expr {[lindex $rel $k] - 1.35 * ([dict get $fig tsae_$k] - [dict get $fig t30_$k]) * 1e9}]
    }
    if {$ok} break
    set rel $next
}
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
    # data out as SAE falls and 1 ns later, where the array takes it: SA_QB the bit read,
    # SA_Q its complement (both low: unresolved)
    foreach {q qn} {q qn qa qan} {
        set got  [expr {[dict get $fig ${q}_$k] > $vdd / 2 ? 1 : 0}]
        set gotn [expr {[dict get $fig ${qn}_$k] > $vdd / 2 ? 1 : 0}]
        if {$got != [lindex $op 3] || $gotn == $got} { set reads_ok 0 }
    }
    set s [expr {1000 * [dict get $fig split_$k]}]
    set smin   [expr {min($smin, $s)}]
    set smax   [expr {max($smax, $s)}]
    set ssbmin [expr {min($ssbmin, 1000 * [dict get $fig ssb_$k])}]
    set ovmax  [expr {max($ovmax, 1e12 * ([dict get $fig twl_$k] - [dict get $fig tsae_$k]))}]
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
puts "cal_code = $cal_code"
puts "code_error_lsb = [expr {$code - $cal_code}]"
puts "split_min_mv = [format %.3f $smin]"
puts "split_max_mv = [format %.3f $smax]"
puts "ssb_min_mv = [format %.3f $ssbmin]"
puts "wl_overlap_max_ps = [format %.1f $ovmax]"
puts "latch_margin_ns = [format %.3f $margin]"
puts "runs = $runs"
