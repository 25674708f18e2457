# ---------------------------------------------------------------------------
# mostrim_trim.tcl  capacitor trim of the sense amplifier, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Grid and helpers
# ---------------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) mostrim_trim
load mostrim_trim

# microns to internal units (200 a micron)
proc units {value} { return [expr {int(round($value * 200.0))}] }

proc paintbox {layer x1 y1 x2 y2} {
    box [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal 1 and metal 2 reach 0.03 um past the cut in one direction each (via.5a)
proc via1 {x y} {
    paintbox metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paintbox metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paintbox via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paintbox metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paintbox metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paintbox via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One device with its diffusion centred on (x, y). The generator places the
# cell's lower left corner at the box, and that corner lies below the
# diffusion by the gate contact (nfet) or by the cell's own n-well (pfet).
proc device {kind name w x y top bottom} {
    if {$kind eq "nfet"} {
        set half 0.365
        set below [expr {$bottom ? 0.44 : 0.13}]
    } else {
        set half 0.545
        set below [expr {$bottom ? 0.50 : 0.31}]
    }
    set x0 [units [expr {$x - $half}]]
    set y0 [units [expr {$y - $w / 2.0 - $below}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name \
        w $w l 0.15 nf 1 guard 0 topc $top botc $bottom
}

# Tap strip under a rail: p-tap to VSS outside the n-well, n-tap to VDD inside it
proc tap {kind left right y} {
    set x1 [expr {min($left, $right)}]
    set x2 [expr {max($left, $right)}]
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact   nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact   psubdiffcont
    }
    paintbox $diffusion $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    paintbox locali  [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    paintbox $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paintbox viali   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc portlabel {name layer x1 y1 x2 y2} {
    paintbox $layer $x1 $y1 $x2 $y2
    label $name FreeSans 40 0 0 0 c $layer
}

# ---------------------------------------------------------------------------
# Floorplan (um; a row's y is local, from its VDD rail up to its VSS rail)
# ---------------------------------------------------------------------------

set edge        9.6     ;# half width of the leaf
set grow        0.95    ;# room for a 2.74 um capacitor under the high route
set rowpitch    [expr {4.3 + $grow}]
set rowheight   [expr {3.93 + $grow}]
# rails only as wide as their tap contacts need, to keep clear of the gate routes
set vddrail     {0.00 0.36}
set vssrail     [list [expr {3.57 + $grow}] $rowheight]
set vsstap      [expr {3.69 + $grow}]
set pmosy       1.30    ;# gate contact over the PMOS meets the channel lines
set nmosy       2.65
set channel     {1.715 1.945}
set lowroute    {0.67 0.90}
set highroute   [list [expr {3.03 + $grow}] [expr {3.26 + $grow}]]
set wellbottom  -0.20
set welltop     2.01
set wellinner   3.45    ;# 0.34 um from the capacitors' diffusion

# distance of each column from the centre line
set capinner    1.5     ;# capacitor on M
set capouter    2.7     ;# capacitor on N
set inverterb   4.1
set invertera   5.5
set transfer    6.9
set saetrack    6.9     ;# over the gate contacts of the PMOS pass devices
set saebtrack   6.2     ;# clear of the pass devices' metal 1
set vsstrack    8.6
set vddtrack    9.3
set strap       0.8     ;# S and SB straps
set strapwidth  0.14    ;# narrow below the abutment end

# ---------------------------------------------------------------------------
# Leg: transmission gate, two inverters, two capacitors
# ---------------------------------------------------------------------------

# side +1 draws the left bank (TL*, HL) on the SB side at x > 0, side -1 its
# mirror image. flip turns one bank's capacitor pair upside down, so that the
# two crossing routes of a leg lie at different heights.
proc leg {side base pin capm capn gatem gaten flip} {
    global pmosy nmosy channel lowroute highroute strap vsstap
    global capinner capouter inverterb invertera transfer saebtrack saetrack
    global rowheight edge
    set s $side
    set tag [expr {$side > 0 ? "l" : "r"}]_$pin
    set py [expr {$base + $pmosy}]
    set ny [expr {$base + $nmosy}]
    set c1 [expr {$base + [lindex $channel 0]}]
    set c2 [expr {$base + [lindex $channel 1]}]
    set cm [expr {($c1 + $c2) / 2.0}]

    # transmission gate
    set u $transfer
    device pfet pass_p_$tag 0.42 [expr {$s * $u}] $py 0 1
    device nfet pass_n_$tag 0.42 [expr {$s * $u}] $ny 1 0
    paintbox metal1 [expr {$s * ($u + 0.105)}] [expr {$py - 0.21}] [expr {$s * ($u + 0.335)}] [expr {$ny + 0.21}]
    paintbox metal1 [expr {$s * ($u - 0.105)}] [expr {$py - 0.21}] [expr {$s * ($u - 0.335)}] [expr {$ny + 0.21}]
    paintbox metal1 [expr {$s * ($u - 0.145)}] [expr {$py - 0.645}] [expr {$s * ($saetrack + 0.16)}] [expr {$py - 0.415}]
    via1 [expr {$s * $saetrack}] [expr {$py - 0.53}]
    via2 [expr {$s * $saetrack}] [expr {$py - 0.53}]
    paintbox metal1 [expr {$s * ($saebtrack - 0.16)}] [expr {$ny + 0.37}] [expr {$s * ($u + 0.16)}] [expr {$ny + 0.60}]
    via1 [expr {$s * $saebtrack}] [expr {$ny + 0.485}]

    # code pin, entering at the outer edge
    paintbox metal1 [expr {$s * ($u + 0.105)}] $c1 [expr {$s * $edge}] $c2
    portlabel $pin metal1 [expr {$s * ($edge - 0.2)}] $c1 [expr {$s * $edge}] $c2

    # H: transmission gate to the first inverter's gate
    paintbox metal1 [expr {$s * ($u - 0.335)}] $c1 [expr {$s * ($invertera - 0.145)}] $c2

    # inverters H -> M and M -> N
    foreach {u name} [list $invertera first $inverterb second] {
        device pfet ${name}_p_$tag 0.42 [expr {$s * $u}] $py 1 0
        device nfet ${name}_n_$tag 0.42 [expr {$s * $u}] $ny 0 0
        paintbox poly [expr {$s * ($u - 0.075)}] [expr {$py + 0.60}] [expr {$s * ($u + 0.075)}] [expr {$ny - 0.25}]
        # drain link steps out past the gate contact
        paintbox metal1 [expr {$s * ($u - 0.52)}] [expr {$py - 0.21}] [expr {$s * ($u - 0.32)}] [expr {$ny + 0.21}]
        paintbox metal1 [expr {$s * ($u - 0.52)}] [expr {$py - 0.21}] [expr {$s * ($u - 0.105)}] [expr {$py + 0.21}]
        paintbox metal1 [expr {$s * ($u - 0.52)}] [expr {$ny - 0.21}] [expr {$s * ($u - 0.105)}] [expr {$ny + 0.21}]
        # sources to the rails
        paintbox metal1 [expr {$s * ($u + 0.105)}] [expr {$base + 0.24}] [expr {$s * ($u + 0.335)}] $py
        paintbox metal1 [expr {$s * ($u + 0.105)}] $ny [expr {$s * ($u + 0.335)}] [expr {$base + $vsstap}]
    }

    # M: first drain to the second gate, on to the M capacitor on metal 2
    set mvia 4.6
    paintbox metal1 [expr {$s * ($inverterb - 0.145)}] $c1 [expr {$s * ($invertera - 0.42)}] $c2
    via1 [expr {$s * $mvia}] $cm

    # capacitors, gate contact at the routing height
    set low  [expr {$base + [lindex $lowroute 0]}]
    set high [expr {$base + [lindex $highroute 1]}]
    set bottomdiff [expr {$low + 0.23 + 0.16}]
    set topdiff    [expr {$high - 0.23 - 0.16}]
    foreach {u w net} [list $capinner $capm m $capouter $capn n] {
        # unflipped: M capacitor's gate below, N capacitor's gate above
        set below [expr {($net eq "m") != $flip}]
        if {$below} {
            set y [expr {$bottomdiff + $w / 2.0}]
            device nfet cap_${net}_$tag $w [expr {$s * $u}] $y 0 1
        } else {
            set y [expr {$topdiff - $w / 2.0}]
            device nfet cap_${net}_$tag $w [expr {$s * $u}] $y 1 0
        }
        set centre($net) $y
        set gatebelow($net) $below
        # plate: both diffusions joined over the gate
        paintbox metal1 [expr {$s * ($u - 0.335)}] [expr {$y - $w / 2.0}] [expr {$s * ($u + 0.335)}] [expr {$y + $w / 2.0}]
    }
    # M runs on the row's middle, the axis that the flip turns about, so that
    # both banks' M wires have the same length beside the strap
    set axis [expr {$base + $rowheight / 2.0}]
    paintbox metal2 [expr {$s * $capinner}] [expr {$axis - 0.13}] [expr {$s * $mvia}] [expr {$axis + 0.13}]
    paintbox metal2 [expr {$s * ($mvia - 0.13)}] $cm [expr {$s * ($mvia + 0.13)}] $axis
    paintbox metal2 [expr {$s * ($capinner - 0.13)}] $axis [expr {$s * ($capinner + 0.13)}] $centre(m)
    via1 [expr {$s * $capinner}] $centre(m)
    # N: no higher than the second drain, the plate reaching down to it
    set nroute [expr {min($centre(n), $ny)}]
    paintbox metal1 [expr {$s * $capouter}] [expr {$nroute - 0.115}] [expr {$s * ($inverterb - 0.32)}] [expr {$nroute + 0.115}]
    paintbox metal1 [expr {$s * $capouter}] $nroute [expr {$s * ($capouter + 0.335)}] $centre(n)

    # capacitor gates to the straps: the near strap, or across the centre line
    foreach {u net gate} [list $capinner m $gatem $capouter n $gaten] {
        if {$gatebelow($net)} {
            set y1 [expr {$base + [lindex $lowroute 0]}]
        } else {
            set y1 [expr {$base + [lindex $highroute 0]}]
        }
        set y2 [expr {$y1 + 0.23}]
        set target [expr {$gate eq "near" ? $s * $strap : -$s * $strap}]
        paintbox metal1 [expr {$s * ($u + 0.145)}] $y1 [expr {$target - $s * 0.16}] $y2
        via1 $target [expr {($y1 + $y2) / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Rows: rails, taps, n-wells and legs (bit 4 next to the sense amplifier)
# ---------------------------------------------------------------------------

# Bits 4 and 3 flip opposite banks, so that S crosses high in one and low in
# the other, as SB does: both then see the same rails.
set legs {
    TL4 TR4 2.74 2.74 far  0 1
    TL3 TR3 1.31 1.31 far  1 0
    TL2 TR2 1.90 0.42 near 0 0
    TL1 TR1 1.13 0.42 near 0 0
    TL0 TR0 0.78 0.42 near 0 0
    HL  HR  0.59 0.42 near 0 0
}

proc rails {base} {
    global edge vddtrack vsstrack vddrail vssrail vsstap
    paintbox metal1 -$edge [expr {$base + [lindex $vddrail 0]}] $edge [expr {$base + [lindex $vddrail 1]}]
    paintbox metal1 -$edge [expr {$base + [lindex $vssrail 0]}] $edge [expr {$base + [lindex $vssrail 1]}]
    tap p [expr {-$edge + 0.2}] [expr {$edge - 0.2}] [expr {$base + $vsstap}]
    foreach side {1 -1} {
        via1 [expr {$side * $vddtrack}] [expr {$base + 0.24}]
        via1 [expr {$side * $vsstrack}] [expr {$base + $vsstap}]
    }
}

set row 0
foreach {left right capm capn gaten leftflip rightflip} $legs {
    set base [expr {-$row * $rowpitch}]
    rails $base
    foreach side {1 -1} {
        paintbox nwell [expr {$side * $wellinner}] [expr {$base + $wellbottom}] [expr {$side * $edge}] [expr {$base + $welltop}]
        tap n [expr {$side * ($wellinner + 0.3)}] [expr {$side * ($edge - 0.3)}] [expr {$base + 0.24}]
    }
    leg  1 $base $left  $capm $capn near $gaten $leftflip
    leg -1 $base $right $capm $capn near $gaten $rightflip
    incr row
}
set lastleg [expr {-($row - 1) * $rowpitch}]

# ---------------------------------------------------------------------------
# SAE inverter and the SAE and SAEB lines to both banks
# ---------------------------------------------------------------------------

set base [expr {-$row * $rowpitch}]
rails $base
paintbox nwell -0.8 [expr {$base + $wellbottom}] 0.8 [expr {$base + $welltop}]
tap n -0.5 0.5 [expr {$base + 0.24}]
set py [expr {$base + $pmosy}]
set ny [expr {$base + $nmosy}]
device pfet sae_p 0.42 0 $py 1 0
device nfet sae_n 0.42 0 $ny 0 0
paintbox poly   -0.075 [expr {$py + 0.60}] 0.075 [expr {$ny - 0.25}]
paintbox metal1 -0.52 [expr {$py - 0.21}] -0.32 [expr {$ny + 0.21}]
paintbox metal1 -0.52 [expr {$py - 0.21}] -0.105 [expr {$py + 0.21}]
paintbox metal1 -0.52 [expr {$ny - 0.21}] -0.105 [expr {$ny + 0.21}]
paintbox metal1 0.105 [expr {$base + 0.24}] 0.335 $py
paintbox metal1 0.105 $ny 0.335 [expr {$base + $vsstap}]

# SAE on metal 3 and SAEB on metal 2, both at minimum width, out to both banks
set saey  [expr {$base + 1.83}]
set saeby [expr {$base + 2.50}]
via1 0 $saey
via2 0 $saey
paintbox metal3 [expr {-$saetrack - 0.15}] [expr {$saey - 0.15}] [expr {$saetrack + 0.15}] [expr {$saey + 0.15}]
via1 -0.42 $saeby
paintbox metal2 [expr {-$saebtrack - 0.07}] [expr {$saeby - 0.07}] [expr {$saebtrack + 0.07}] [expr {$saeby + 0.07}]

# ---------------------------------------------------------------------------
# Vertical straps
# ---------------------------------------------------------------------------

set top    $rowheight
set bottom $base
foreach side {1 -1} {
    paintbox metal3 [expr {$side * $saetrack - 0.15}] [expr {$saey - 0.15}] \
        [expr {$side * $saetrack + 0.15}] [expr {$pmosy - 0.53 + 0.165}]
    paintbox metal2 [expr {$side * $saebtrack - 0.07}] [expr {$saeby - 0.07}] \
        [expr {$side * $saebtrack + 0.07}] [expr {$nmosy + 0.485}]
    paintbox metal2 [expr {$side * $vddtrack - 0.15}] $bottom [expr {$side * $vddtrack + 0.15}] 0.48
    paintbox metal2 [expr {$side * $vsstrack - 0.15}] [expr {$base + [lindex $vssrail 0]}] [expr {$side * $vsstrack + 0.15}] $top
}

# S and SB end at the last leg's lower gate route, narrow below the abutment end
set strapend [expr {$lastleg + [lindex $lowroute 0] + 0.115 - 0.16}]
foreach side {1 -1} {
    set x [expr {$side * $strap}]
    paintbox metal2 [expr {$x - $strapwidth / 2.0}] $strapend [expr {$x + $strapwidth / 2.0}] $top
    paintbox metal2 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}
paintbox metal3 -0.15 [expr {$saey - 0.15}] 0.15 $top

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

portlabel S   metal2 [expr {-$strap - 0.15}] [expr {$top - 0.3}] [expr {-$strap + 0.15}] $top
portlabel SB  metal2 [expr {$strap - 0.15}]  [expr {$top - 0.3}] [expr {$strap + 0.15}]  $top
portlabel SAE metal3 -0.15 [expr {$top - 0.3}] 0.15 $top
portlabel VSS metal1 -1.5 [lindex $vssrail 0] -1.2 $top
portlabel VDD metal1 -1.5 [lindex $vddrail 0] -1.2 [lindex $vddrail 1]

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
drc on
drc catchup
drc check
drc catchup
puts "DRC total: [drc list count total]"
foreach {why shapes} [drc listall why] {
    puts "DRC: $why ([llength $shapes]) at [lrange $shapes 0 9]"
}
save mostrim_trim
gds write mostrim_trim.gds
quit -noprompt
