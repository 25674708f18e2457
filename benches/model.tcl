#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl  model bench: the model's parameters at one corner
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib decide.tcl]
source [file join $here lib model.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($v)]} { puts stderr "model: $v is not set"; exit 2 }
}
set dir  $::env(SIGNOFF_DIR)
set vdd  $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set t0   [clock milliseconds]

# bitline split of a read, and the small split that gives the regeneration constant
set split_read  30.0
set split_small 3.0

# ---- offsets: raw, weights, temperature and supply

proc flip {s code guess {span 2.0}} {
    dict get [::mostrim::decide::near $s [::mostrim::sar::code_to_legs $code] $guess \
        -below $span -above $span] offset_mv
}

proc offsets {} {
    global dir vdd temp
    set s [::mostrim::decide::open $dir]
    set raw [dict get [::mostrim::decide::bisect $s [::mostrim::sar::code_to_legs 0]] offset_mv]
    set near [list ::mostrim::decide::near $s]
    # both sides: sign 0 measures TL and HR, sign 1 TR and HL; to 0.1 mV, since the
    # trim's steps are taken from their differences
    set w [dict create]
    foreach {sign keys} {0 {w_tl0 w_tl1 w_tl2 w_tl3 w_tl4 w_hr} 1 {w_tr0 w_tr1 w_tr2 w_tr3 w_tr4 w_hl}} {
        set m [::mostrim::model::weights $near $sign {*}[::mostrim::model::lsb_of 0 $raw] $raw 0.1]
        foreach k $keys { dict set w $k [dict get $m $k] }
    }
    set w16 [dict get $w w_tl4]

    # code +16 at the temperature ends, relative to its weight here
    set ks [dict create]
    foreach t {-40 27 125} {
        if {abs($t - $temp) < 0.5} { dict set ks $t 1.0; continue }
        ::mostrim::decide::temp $s $t
        set o0 [flip $s 0 $raw 4.0]
        set o16 [flip $s 16 [expr {$o0 + $w16}] 4.0]
        dict set ks $t [expr {($o16 - $o0) / $w16}]
    }
    ::mostrim::decide::temp $s $temp

    # code +16 at the other supply end
    set v2 [expr {$vdd >= 1.98 - 1e-6 ? 1.62 : 1.98}]
    ::mostrim::decide::vdd $s $v2
    set o0 [flip $s 0 $raw 4.0]
    set o16 [flip $s 16 [expr {$o0 + $w16}] 6.0]
    set kv [expr {(($o16 - $o0) / $w16 - 1.0) / ($v2 - $vdd)}]
    ::mostrim::decide::vdd $s $vdd

    set n [::mostrim::decide::count $s]
    ::mostrim::decide::close $s
    dict merge $w [dict create vos_mv $raw ks_m40 [dict get $ks -40] ks_27 [dict get $ks 27] \
        ks_125 [dict get $ks 125] kv_per_v $kv v_other $v2 decisions $n]
}

# ---- decks

proc includes {kit} {
    global root dir
    set t ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append t ".include [file join $root cells mostrim_column.spice]\n"
    append t ".include [::mostrim::kitcells::write $kit [file join $dir kitcells.spice]]\n"
}

# The delay bench's deck at another split: its text with the includes of this run.
proc delay_deck {split_mv} {
    global root
    set f [open [file join $root benches delay.sp]]; set text [read $f]; close $f
    set n [regsub -all {\{vdd-0\.03\}} $text "{vdd-[format %.4f [expr {$split_mv * 1e-3}]]}" text]
    if {$n != 3} { error "model: delay.sp holds $n levels of 0.03, 3 expected" }
    set kit {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nor2_4
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__dlygate4sd1_1}
    if {![regsub {\.include cells/mostrim_column\.spice\n} $text [includes $kit] text]} {
        error "model: delay.sp does not include cells/mostrim_column.spice"
    }
    return $text
}

# A read of a stored 0 on row 0 of column 0. SAE is launched at LAUNCH (ns) through the
# kit buffer, and the row driver's SAE cut-off ends the word line, as in the column.
# Gives t(split), the split and S-SB when SAE crosses VDD/2 at the sense amplifier's pin.
proc transfer_deck {launch} {
    global split_read
    set kit {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nor2_4
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__dlygate4sd1_1}
    set t "* Mostrim model bench: S-SB transfer of a read (written by benches/model.tcl)\n"
    append t [includes $kit]
    append t "Xcol wl_a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b_a 0 vdd 0 0 0 sae_a\
 0 0 0 0 0 0 0 0 0 0 0 0 sa_q sa_qb vdd 0 mostrim_column\n"
    append t "Vdd vdd 0 {vdd}\n"
    append t "Vpch pch_s 0 pwl(0 0 2n 0 2.05n {vdd})\n"
    append t "Xbpch pch_s 0 0 vdd vdd pch_b_a sky130_fd_sc_hd__buf_4\n"
    append t "Vsae sae_s 0 pwl(0 0 [format %.4f $launch]n 0 [format %.4f [expr {$launch + 0.002}]]n {vdd})\n"
    append t "Xbsae sae_s 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4\n"
    append t "Vwl wlb_s 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)\n"
    append t "Xwlcut sae_a 0 0 vdd vdd sae_wl sky130_fd_sc_hd__buf_1\n"
    append t "Xrow0 wlb_s sae_wl 0 0 vdd vdd wl_a0 sky130_fd_sc_hd__nor2_4\nCrow0 wl_a0 0 100f\n"
    append t "Cq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    set ic {}
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            set q [expr {($r + $c) % 2}]
            lappend ic "v(xcol.xc${c}r$r.q)=[expr {$q ? "{vdd}" : 0}]" \
                "v(xcol.xc${c}r$r.qb)=[expr {$q ? 0 : "{vdd}"}]"
        }
    }
    append t ".ic [join $ic] v(sa_q)=0 v(sa_qb)={vdd}\n"
    append t ".options klu bypass=1\n.control\nset num_threads=1\n"
    append t "save v(xcol.bl0) v(xcol.blb0) v(xcol.xsense.s) v(xcol.xsense.sb) v(sae_a) v(vdd)\n"
    append t "tran 10p [format %.4f [expr {$launch + 1.5}]]n\n"
    append t "let vh = 0.5 * v(vdd)\[0\]\n"
    append t "let vd = v(xcol.blb0) - v(xcol.bl0)\n"
    append t "let vs = v(xcol.xsense.sb) - v(xcol.xsense.s)\n"
    append t "meas tran t_split when vd=[expr {$split_read * 1e-3}] rise=1 td=2.5n\n"
    append t "meas tran t_sae when v(sae_a)=\$&vh rise=1\n"
    append t "meas tran split_sae find vd when v(sae_a)=\$&vh rise=1\n"
    append t "meas tran ssb_sae find vs when v(sae_a)=\$&vh rise=1\n"
    append t "let split_mv = 1e3 * split_sae\nlet ssb_mv = 1e3 * ssb_sae\n"
    append t "print split_mv ssb_mv\n.endc\n.end\n"
}

# Noise of S-SB while the latch tracks its inputs (SAE low, precharge off), the bitlines
# held through resistors that make no noise of their own. The model adds it to the split
# that SAE samples, so it needs no input referral: the tracking gain from DL-DLB to S-SB
# is 1 at low frequency. KLU stays off: it breaks .noise.
proc noise_deck {} {
    set kit {sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand3_1
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlygate4sd1_1}
    set t "* Mostrim model bench: noise of the tracking sense core (written by benches/model.tcl)\n"
    append t [includes $kit]
    append t "Xdut bl0 blb0 bl1 blb1 pch 0 vdd sae 0 0 0 0 0 0 0 0 0 0 0 0 sa_q sa_qb vdd 0 mostrim_sense\n"
    append t "Vdd vdd 0 {vdd}\nVpch pch 0 {vdd}\nVsae sae 0 0\n"
    append t "Vsl sl 0 dc {vdd} ac 1\nRsl sl bl0 2k noisy=0\n"
    append t "Vslb slb 0 dc {vdd}\nRslb slb blb0 2k noisy=0\n"
    append t "Cb0 bl0 0 16f\nCbb0 blb0 0 16f\nCq sa_q 0 2f\nCqb sa_qb 0 2f\n"
    append t ".control\nset num_threads=1\n"
    append t "noise v(xdut.s,xdut.sb) vsl dec 20 1k 100g\n"
    append t "setplot noise2\nlet noise_uv = 1e6 * onoise_total\nprint noise_uv\n"
    append t ".endc\n.end\n"
}

proc simulate {name text names} {
    global dir
    set deck [file join $dir $name.cir]
    set f [open $deck w]; puts -nonewline $f $text; close $f
    catch {exec ngspice -b $deck 2>@1} out
    set f [open [file join $dir $name.log] w]; puts $f $out; close $f
    if {[catch {::mostrim::ngspice::figures "$out\n" $names} fig]} {
        error "run $name failed: $fig (see [file join $dir $name.log])"
    }
    return $fig
}

proc run {} {
    global split_read split_small
    set r [offsets]

    # sense delay at the read's split and at a small one: t = t_ref + tau ln(v_ref / v)
    set big [simulate delay_big [delay_deck $split_read] {sense_delay_ns ssb_pos_mv ssb_neg_mv}]
    set small [simulate delay_small [delay_deck $split_small] {sense_delay_ns ssb_pos_mv ssb_neg_mv}]
    set v_big [expr {min([dict get $big ssb_pos_mv], [dict get $big ssb_neg_mv])}]
    set v_small [expr {min([dict get $small ssb_pos_mv], [dict get $small ssb_neg_mv])}]
    if {$v_small <= 0 || $v_big <= $v_small} {
        error "S-SB at SAE is $v_small mV at the small split and $v_big mV at the read split"
    }
    dict set r t_ref_ns [dict get $big sense_delay_ns]
    dict set r v_ref_mv $v_big
    dict set r tau_ns [expr {([dict get $small sense_delay_ns] - [dict get $big sense_delay_ns]) \
        / log($v_big / $v_small)}]

    # S-SB when SAE crosses VDD/2 at the split: the launch moves by the error each run,
    # 1.35 times from the second on, as in the column bench (SAE's edge speeds the line)
    set launch 6.0
    set names {t_split t_sae split_mv ssb_mv}
    for {set n 1} {$n <= 5} {incr n} {
        set tr [simulate transfer$n [transfer_deck $launch] $names]
        set split [dict get $tr split_mv]
        if {$n > 1 && abs($split - $split_read) <= 1.0} break
        set gain [expr {$n > 1 ? 1.35 : 1.0}]
        set launch [expr {$launch - $gain * ([dict get $tr t_sae] - [dict get $tr t_split]) * 1e9}]
    }
    if {abs($split - $split_read) > 1.0} { error "the split at SAE missed $split_read mV: $split mV" }
    dict set r gain [expr {[dict get $tr ssb_mv] / $split}]
    dict set r split_sae_mv $split
    dict set r transfer_runs $n

    # the trim's transfer as the model's weights give it, bits added
    set off [dict create]
    for {set c -31} {$c <= 31} {incr c} {
        set legs [::mostrim::sar::code_to_legs $c]
        set v [dict get $r vos_mv]
        foreach k {0 1 2 3 4} {
            if {([dict get $legs tl] >> $k) & 1} { set v [expr {$v + [dict get $r w_tl$k]}] }
            if {([dict get $legs tr] >> $k) & 1} { set v [expr {$v + [dict get $r w_tr$k]}] }
        }
        dict set off $c $v
    }
    set sweep [::mostrim::decide::sweep_figures $off]
    foreach k {range_positive_mv range_negative_mv step_max_mv step_max_code} {
        dict set r $k [dict get $sweep $k]
    }

    set nz [simulate noise [noise_deck] {noise_uv}]
    dict set r noise_mv [expr {1e-3 * [dict get $nz noise_uv]}]
    return $r
}

if {[catch run r]} {
    puts stderr "model: $r"
    puts stderr "model: see [file join $dir decide.log]"
    exit 1
}
foreach k {vos_mv w_tl4 w_tl3 w_tl2 w_tl1 w_tl0 w_tr4 w_tr3 w_tr2 w_tr1 w_tr0 w_hl w_hr
        ks_m40 ks_27 ks_125 kv_per_v t_ref_ns v_ref_mv tau_ns gain noise_mv} {
    set name [string map {w_ weight_} $k]
    puts "$name = [format %.5g [dict get $r $k]]"
}
foreach k {range_positive_mv range_negative_mv step_max_mv} {
    puts "$k = [format %.3f [dict get $r $k]]"
}
puts "step_max_code = [dict get $r step_max_code]"
puts "split_sae_mv = [format %.3f [dict get $r split_sae_mv]]"
puts "transfer_runs = [dict get $r transfer_runs]"
puts "v_other = [dict get $r v_other]"
puts "decisions = [dict get $r decisions]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
