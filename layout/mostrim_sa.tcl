# ---------------------------------------------------------------------------
# mostrim_sa.tcl  layout of the latch sense amplifier
# ---------------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) mostrim_sa
load mostrim_sa

# ---------------------------------------------------------------------------
# Drawing procedures (microns)
# ---------------------------------------------------------------------------

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 and via2, centred; metal stretched along y (or x) for the one-side enclosure
proc via1 {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.14 0.19} : {0.19 0.14}}] dx dy
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# Place a kit device with its diffusion centred on (cx, cy); gate contacts on
# one side only, so that the terminals leave on the other side in metal 1.
proc device {name type w l nf pads cx cy} {
    if {$pads eq "top"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # diffusion to cell edge on the side without contacts: poly end or n-well
    set margin [expr {$type eq "nfet" ? 0.13 : 0.31}]
    if {$pads eq "top"} {
        set y [expr {$y1 / 200.0 + $margin + $w / 2}]
    } else {
        set y [expr {$y2 / 200.0 - $margin - $w / 2}]
    }
    set x [expr {($x1 + $x2) / 400.0}]
    move to [expr {$x1 + [um [expr {$cx - $x}]]}] [expr {$y1 + [um [expr {$cy - $y}]]}]
    select clear
}

# Tap strip along x on a metal-1 rail (type p to VSS, n to VDD)
proc tap {type x1 x2 yc} {
    rect ${type}subdiff     $x1 [expr {$yc - 0.17}] $x2 [expr {$yc + 0.17}]
    rect locali             [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    rect ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect viali              [expr {$x1 + 0.2}]  [expr {$yc - 0.085}] [expr {$x2 - 0.2}]  [expr {$yc + 0.085}]
}

# Tap strip along y
proc vtap {type xc y1 y2} {
    rect ${type}subdiff     [expr {$xc - 0.17}] $y1 [expr {$xc + 0.17}] $y2
    rect locali             [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    rect ${type}subdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    rect viali              [expr {$xc - 0.085}] [expr {$y1 + 0.2}]  [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
}

# ---------------------------------------------------------------------------
# Cross quad
# ---------------------------------------------------------------------------
# Single-finger units, A B over B A, drains toward the centre line, sources on
# a common bar between the rows. Net tracks on metal 2: S at x = -2.05 and
# +0.8, SB at -0.8 and +2.05; TAIL leaves at x = 0, TOP at -3.6 and +3.6.

# tracks spread to the gate bars' ends, to part S from SB and the drain pads
set far_track  2.05
set near_track 0.8
set thin       0.2

# unit centres; at 1.6 the drain via clears the near track by 0.175
set unit_x     1.6
# dummy stripe from the gate: one finger pitch (0.79) would put the poly on
# the source diffusion's edge, so step out by the poly-to-diffusion spacing
set dummy_pitch 0.865

proc track {net side} {
    global far_track near_track
    if {$net eq "S"} { return [expr {$side < 0 ? -$far_track : $near_track}] }
    return [expr {$side < 0 ? -$near_track : $far_track}]
}

proc quad {prefix type w yq d} {
    global unit_x dummy_pitch
    set l      0.5
    # source and drain columns from the gate centre
    set half   [expr {($l + 0.29) / 2}]
    # gate contact offset from the diffusion edge
    set offset [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set rows [list \
        [list [expr {$yq + $d}] top    {A B}] \
        [list [expr {$yq - $d}] bottom {B A}]]
    set index 0
    foreach row $rows {
        lassign $row y pads units
        set toward [expr {$pads eq "top" ? -1 : 1}]
        set gate1  [expr {$y - $toward * ($w / 2 + $offset)}]
        set gate2  [expr {$gate1 - $toward * 0.3}]
        set gatey  [expr {($gate1 + $gate2) / 2}]
        foreach unit $units side {-1 1} {
            set x [expr {$side * $unit_x}]
            device ${prefix}$index $type $w $l 1 $pads $x $y
            incr index
            set source [expr {$x + $side * $half}]
            set drainx [expr {$x - $side * $half}]

            # source to the common bar
            rect metal1 [expr {$source - 0.115}] [expr {min($y, $yq)}] [expr {$source + 0.115}] [expr {max($y, $yq)}]

            # gate bar out to its track
            if {$unit eq "A"} { set drain S; set gate SB } else { set drain SB; set gate S }
            set gatex [track $gate $side]
            set left  [expr {min($x - 0.625, $gatex - 0.13)}]
            set right [expr {max($x + 0.625, $gatex + 0.13)}]
            rect metal1 $left [expr {min($gate1, $gate2)}] $right [expr {max($gate1, $gate2)}]
            via1 $gatex $gatey

            # drain to its track
            set target [track $drain $side]
            via1 $drainx $y
            hwire metal2 $y [expr {min($drainx, $target) - 0.1}] [expr {max($drainx, $target) + 0.1}] 0.2
        }
    }

    # dummy poly: one stripe past both rows' sources, no diffusion under it,
    # tied on the common bar's line to the VSS edge (NMOS) or the TOP bar (PMOS)
    foreach side {-1 1} {
        set x [expr {$side * ($unit_x + $dummy_pitch)}]
        rect poly [expr {$x - $l / 2}] [expr {$yq - $d - $w / 2 - 0.13}] [expr {$x + $l / 2}] [expr {$yq + $d + $w / 2 + 0.13}]
        rect locali   [expr {$x - 0.085}] [expr {$yq - 0.165}] [expr {$x + 0.085}] [expr {$yq + 0.165}]
        rect polycont [expr {$x - 0.085}] [expr {$yq - 0.085}] [expr {$x + 0.085}] [expr {$yq + 0.085}]
        rect viali    [expr {$x - 0.085}] [expr {$yq - 0.085}] [expr {$x + 0.085}] [expr {$yq + 0.085}]
        rect metal1   [expr {$x - 0.145}] [expr {$yq - 0.115}] [expr {$x + 0.145}] [expr {$yq + 0.115}]
        if {$type eq "nfet"} { hwire metal1 $yq [expr {min($x, $side * 4.8)}] [expr {max($x, $side * 4.8)}] 0.23 }
    }
}

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------

set top 27.5

# VSS rail on the bottom edge with its p-tap
rect metal1 -5.2 0 5.2 0.48
tap p -4.9 4.9 0.24

# VDD rail on the top edge with its n-tap
rect metal1 -5.2 [expr {$top - 0.48}] 5.2 $top
tap n -4.6 4.6 [expr {$top - 0.24}]

# upper n-well (rows 1 to 3) and lower n-well (output inverters)
rect nwell -4.9 16.55 4.9 [expr {$top + 0.12}]
rect nwell -4.7 1.95 4.7 4.6

# VSS down both edges, p-taps beside the NMOS rows
foreach side {-1 1} {
    rect metal1 [expr {$side * 4.8}] 0 [expr {$side * 5.2}] 16.45
    vtap p [expr {$side * 5.0}] 9.0 15.8
}

# VDD bars with n-taps inside each well
hwire metal1 2.42 -4.55 4.55 0.44
tap n -4.3 4.3 2.42
hwire metal1 22.3 -4.55 4.55 0.4
tap n -3.0 3.0 22.3

# VDD straps from the top rail to both bars
foreach x {-4.4 4.4} {
    vwire metal2 $x 2.29 [expr {$top - 0.11}]
    via1 $x 2.42
    via1 $x 22.3
    via1 $x [expr {$top - 0.24}]
}

# ---------------------------------------------------------------------------
# Latch: PMOS and NMOS cross quads
# ---------------------------------------------------------------------------

# MN1 and MN2: two units of 2.0 each; MP1 and MP2: two units of 1.0
set tail_bar 12.0
set top_bar  18.65
quad xmn nfet 2.0 $tail_bar 1.3
quad xmp pfet 1.0 $top_bar  1.0

# common bars: TAIL to the centre strap, TOP out to its straps at x = -3.6, +3.6
hwire metal1 $tail_bar -2.11 2.11 0.2
via1 0 $tail_bar
hwire metal1 $top_bar -3.73 3.73 0.2

# S and SB tracks through both quads
set s_crossing  21.0
set sb_crossing 21.75
vwire metal2 -$far_track 8.6  25.79 $thin
vwire metal2  $far_track 8.6  25.79 $thin
vwire metal2 -$near_track 10.05 [expr {$sb_crossing + 0.16}] $thin
vwire metal2  $near_track 10.05 [expr {$s_crossing + 0.16}]  $thin

# crossings on metal 1 above the quads, S below SB
hwire metal1 $s_crossing  -$far_track $near_track $thin
via1 -$far_track $s_crossing
via1  $near_track $s_crossing
hwire metal1 $sb_crossing -$near_track $far_track $thin
via1 -$near_track $sb_crossing
via1  $far_track $sb_crossing

# S and SB down to the bottom edge, full width only at the abutment end
hwire metal2 8.7 -$far_track -0.8 $thin
hwire metal2 8.7  0.8 $far_track $thin
foreach x {-0.8 0.8} {
    vwire metal2 $x 0 0.6
    vwire metal2 $x 0 8.8 $thin
}

# TAIL strap on the centre line, SAE over it
vwire metal2 0 3.03 [expr {$tail_bar + 0.15}] $thin
vwire metal3 0 0 24.72

# ---------------------------------------------------------------------------
# Tail device and TAIL reset
# ---------------------------------------------------------------------------

# tail: two mirrored halves of 2.0, drains inside; a two-finger 0.15 device
# staggers its gate contacts and leaves no free side for the terminals
device xmntail0 nfet 2.0 0.15 1 bottom -1.6 6.6
device xmntail1 nfet 2.0 0.15 1 bottom  1.6 6.6
foreach side {-1 1} {
    set inner [expr {$side * 1.38}]
    set outer [expr {$side * 1.82}]
    rect metal1 [expr {$inner - 0.115}] 6.6 [expr {$inner + 0.115}] 8.2
    via1 $outer 6.6
    vwire metal2 $outer 0.11 6.6
    via1 $outer 0.24
    # SAE down beside the TAIL strap
    via1 [expr {$side * 1.25}] 5.3
    via2 [expr {$side * 1.25}] 5.3
}
hwire metal1 8.05 -1.5 1.5 $thin
via1 0 8.05
hwire metal1 5.295 -1.75 1.75 0.29
hwire metal3 5.3 -1.41 1.41

# TAIL reset, gate up to the SAE bar
device xmptailr pfet 0.42 0.15 1 top 0 3.16
vwire metal1 0 3.575 5.44 0.29
via1 0.22 3.16
rect metal1 -0.335 2.42 -0.105 3.16

# ---------------------------------------------------------------------------
# Output inverters
# ---------------------------------------------------------------------------

foreach side {-1 1} name {q qb} {
    set x [expr {$side * 2.6}]
    set inner [expr {$side * 2.38}]
    set outer [expr {$side * 2.82}]
    set strap [expr {$side * 0.8}]
    device xmp$name pfet 1.0 0.15 1 top    $x 3.45
    device xmn$name nfet 0.5 0.15 1 top    $x 1.15

    # sources to the rails
    rect metal1 [expr {$outer - 0.115}] 2.42 [expr {$outer + 0.115}] 3.45
    rect metal1 [expr {$outer - 0.115}] 0.4  [expr {$outer + 0.115}] 1.15

    # drains joined on metal 2
    via1 $inner 3.45
    via1 $inner 1.15
    vwire metal2 $inner 1.0 3.6

    # gates from the S or SB strap
    via1 $strap 4.27
    rect metal1 [expr {min($strap, $x) - 0.145}] 4.14 [expr {max($strap, $x) + 0.145}] 4.40
    via1 $strap 1.675
    rect metal1 [expr {min($strap, $x) - 0.145}] 1.545 [expr {max($strap, $x) + 0.145}] 1.805
}

# ---------------------------------------------------------------------------
# Inner SAE inverter, enable and TOP reset
# ---------------------------------------------------------------------------

# NMOS half on the centre line between the quads, source to a VSS bar
device xmnsae nfet 0.5 0.15 1 bottom 0 15.6
rect metal1 -0.2 14.945 0.2 15.205
via1 0 15.075 x
via2 0 15.075 x
rect metal1 -0.335 15.6 -0.105 16.45
hwire metal1 16.3 -5.2 5.2

# SAEB up the centre line on metal 2, under SAE
via1 0.22 15.6
hwire metal2 15.6 -0.15 0.35 0.32
vwire metal2 0 15.44 24.27 $thin

# TOP up from the common bar on both sides, because SAEB holds the centre line
foreach x {-3.6 3.6} {
    via1 $x $top_bar
    vwire metal2 $x [expr {$top_bar - 0.16}] 23.45 $thin
}

# enable in two mirrored halves of 1.0, reset beside the left one
device xmptop0 pfet 1.0  0.15 1 top -2.9 23.3
device xmptop1 pfet 1.0  0.15 1 top  2.9 23.3
device xmpsae  pfet 1.0  0.15 1 top  0   23.3
device xmptopr pfet 0.42 0.15 1 top -4.0 23.01

# sources down to the VDD bar
foreach x {-2.68 -0.22 2.68} {
    rect metal1 [expr {$x - 0.115}] 22.3 [expr {$x + 0.115}] 23.3
}
rect metal1 -4.335 22.3 -4.105 23.01

# TOP: enable and reset drains
foreach side {-1 1} {
    via1 [expr {$side * 3.12}] 23.3
    hwire metal2 23.3 [expr {min($side * 3.12, $side * 3.6) - 0.1}] [expr {max($side * 3.12, $side * 3.6) + 0.1}] $thin
}
via1 -3.78 23.01

# SAEB: inverter drain, then over both tracks on metal 4 to the enable gates
via1 0.22 23.3
hwire metal2 23.3 -0.15 0.35 0.32
hwire metal2 24.12 -0.85 0.85 $thin
foreach x {-0.7 0.7} {
    via2 $x 24.12
    via3 $x 24.12
}
foreach x {-2.9 2.9} {
    rect metal1 [expr {$x - 0.2}] 23.99 [expr {$x + 0.2}] 24.25
    via1 $x 24.12 x
    via2 $x 24.12 x
    via3 $x 24.12
}
hwire metal4 24.12 -3.09 3.09

# SAE bar: pass gates, reset and inverter gates
hwire metal1 24.55 -4.15 4.15 $thin
via1 0 24.55 x
via2 0 24.55 x
vwire metal1  0   24.005 24.55 0.29
vwire metal1 -4.0 23.425 24.55 0.29

# ---------------------------------------------------------------------------
# Pass pair
# ---------------------------------------------------------------------------

foreach side {-1 1} name {1 2} {
    set near [expr {$side * 2.1}]
    set far  [expr {$side * 3.2}]
    # two single fingers of 1.25
    device xmpin${name}a pfet 1.25 0.15 1 bottom $near 25.66
    device xmpin${name}b pfet 1.25 0.15 1 bottom $far  25.66

    # drains: S or SB track
    via1 [expr {$side * 1.88}] 25.66
    via1 [expr {$side * 3.42}] 25.66
    hwire metal2 25.66 [expr {min($side * 3.42, $side * $far_track) - 0.13}] [expr {max($side * 3.42, $side * $far_track) + 0.13}] $thin

    # sources: DL or DLB bar and strap to the top edge
    foreach sx [list [expr {$side * 2.32}] [expr {$side * 2.98}]] {
        rect metal1 [expr {$sx - 0.115}] 25.66 [expr {$sx + 0.115}] 26.65
    }
    hwire metal1 26.65 [expr {min($side * 3.095, $side * 1.47)}] [expr {max($side * 3.095, $side * 1.47)}]
    via1 [expr {$side * 1.6}] 26.65
    vwire metal2 [expr {$side * 1.6}] 26.52 $top
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

pin DL   metal2 -1.75 [expr {$top - 0.3}]   -1.45 $top
pin DLB  metal2  1.45 [expr {$top - 0.3}]    1.75 $top
pin S    metal2 -0.95 0                     -0.65 0.3
pin SB   metal2  0.65 0                      0.95 0.3
pin SAE  metal3 -0.15 0                      0.15 0.3
pin Q    metal2 -2.53 2.0                   -2.23 2.3
pin QB   metal2  2.23 2.0                    2.53 2.3
pin TAIL metal2 -0.15 9.5                    0.15 9.8
pin VDD  metal1  -1.0 [expr {$top - 0.48}]    1.0 $top
pin VSS  metal1  -1.0 0                       1.0 0.48

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
puts "bbox [box values]"
drc on
drc check
drc catchup
puts "drc total [drc count total]"
puts "drc why [drc listall why]"

save mostrim_sa
gds write mostrim_sa.gds
quit -noprompt
