# ---------------------------------------------------------------------------
# mostrim_pchmux.tcl  precharge, equalizer and 2:1 column mux
# ---------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) mostrim_pchmux
load mostrim_pchmux

# ---------------------------------------------------------------------------
# Drawing procedures
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 centred on (x, y), both metals widened sideways for the 0.085 um enclosure
proc via {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Generator extent below and left of the device origin (centre of the gates)
array set corner {
    bitline  {-0.545 -0.53}
    mux      {-1.285 -2.5}
    dataline {-0.545 -0.99}
}

# Place one pfet with its origin at (x, y); flip mirrors it left to right
proc device {name kind w nf topc botc x y {flip 0}} {
    global corner
    lassign $corner($kind) dx dy
    set llx [expr {$x + $dx}]
    set lly [expr {$y + $dy}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf $nf \
        guard 0 topc $topc botc $botc
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Centre line at x = 0, bottom edge at y = 0, in um. The drawing is mirrored about
# x = 0 with BL0 <-> BLB1, BLB0 <-> BL1 and DL <-> DLB, apart from the channel swap.
set half_width  6.9
set height      11.4
set columns     {-4.8 -1.6 1.6 4.8}
set data_x      1.6

set y_dataline  1.6
set track_b     2.95
set track_a     3.55
set y_mux       6.59
set y_bitline   9.85

# ---------------------------------------------------------------------------
# Well, rails and n-taps
# ---------------------------------------------------------------------------
rect nwell -$half_width 0 $half_width $height

# n-tap strip under each VDD rail
foreach y_rail [list 0.35 [expr {$height - 0.35}]] {
    rect metal1      -$half_width [expr {$y_rail - 0.35}] $half_width [expr {$y_rail + 0.35}]
    rect nsubdiff    -6.5 [expr {$y_rail - 0.145}] 6.5 [expr {$y_rail + 0.145}]
    rect nsubdiffcont -6.3 [expr {$y_rail - 0.085}] 6.3 [expr {$y_rail + 0.085}]
    rect locali      -6.45 [expr {$y_rail - 0.1}] 6.45 [expr {$y_rail + 0.1}]
    rect viali       -6.2 [expr {$y_rail - 0.085}] 6.2 [expr {$y_rail + 0.085}]
}

# VDD straps joining the rails at both edges
foreach side {-1 1} {
    set x [expr {$side * 6.74}]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    via $x 0.35
    via $x [expr {$height - 0.35}]
}

# ---------------------------------------------------------------------------
# Bitline precharge and equalizer
# ---------------------------------------------------------------------------
# Row per column pair: VDD | BL | link | BL | BLB | link | BLB | VDD
device XMPCBL0  bitline 0.42 1 0 1 -5.02 $y_bitline
device XMPEQ0   bitline 0.42 1 0 1 -3.2  $y_bitline
device XMPCBLB0 bitline 0.42 1 0 1 -1.38 $y_bitline
device XMPCBL1  bitline 0.42 1 0 1  1.38 $y_bitline 1
device XMPEQ1   bitline 0.42 1 0 1  3.2  $y_bitline 1
device XMPCBLB1 bitline 0.42 1 0 1  5.02 $y_bitline 1

set y_link [expr {$y_bitline + 0.18}]
foreach side {-1 1} {
    # bitline links between precharge and equalizer drains
    rect metal1 [expr {$side * 4.915}] [expr {$y_link - 0.15}] \
                [expr {$side * 3.305}] [expr {$y_link + 0.15}]
    rect metal1 [expr {$side * 3.095}] [expr {$y_link - 0.15}] \
                [expr {$side * 1.485}] [expr {$y_link + 0.15}]

    # precharge sources up to the rail
    foreach x {5.24 1.16} {
        set xs [expr {$side * $x}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y_bitline + 0.3}] \
                    [expr {$xs + 0.115}] [expr {$height - 0.6}]
    }
}

# PCH_B gate line over the gate contacts
rect metal1 -6.55 [expr {$y_bitline - 0.5}] 6.55 [expr {$y_bitline - 0.205}]

# ---------------------------------------------------------------------------
# Column mux
# ---------------------------------------------------------------------------
# BLB devices flipped, so that each column pair is mirrored about its own centre
device XMPSBL0  mux 4.0 4 0 1 -4.8 $y_mux
device XMPSBLB0 mux 4.0 4 0 1 -1.6 $y_mux 1
device XMPSBL1  mux 4.0 4 0 1  1.6 $y_mux
device XMPSBLB1 mux 4.0 4 0 1  4.8 $y_mux 1

set y_source [expr {$y_mux + 1.2}]
set y_drain  [expr {$y_mux - 1.2}]
foreach c $columns flip {1 -1 1 -1} {

    # poly bar joining the four gates below the fingers
    rect poly [expr {$c - 0.885}] [expr {$y_mux - 2.485}] \
              [expr {$c + 0.885}] [expr {$y_mux - 2.12}]

    # unused upper gate contacts grown to the minimum metal-1 area
    foreach dx {-0.24 0.72} {
        set xp [expr {$c + $flip * $dx}]
        rect metal1 [expr {$xp - 0.145}] [expr {$y_mux + 2.205}] \
                    [expr {$xp + 0.145}] [expr {$y_mux + 2.52}]
    }

    # bitline from the top edge to the source bar
    rect metal2 [expr {$c - 0.15}] [expr {$y_source - 0.15}] [expr {$c + 0.15}] $height
    via $c $y_link
    rect metal2 [expr {$c - 1.09}] [expr {$y_source - 0.15}] \
                [expr {$c + 1.09}] [expr {$y_source + 0.15}]
    foreach dx {-0.96 0 0.96} {
        via [expr {$c + $dx}] $y_source
    }

    # drain bar over the two inner diffusions
    foreach dx {-0.48 0.48} {
        via [expr {$c + $dx}] $y_drain
    }
}

# SEL lines over the lower gate contacts, one per column pair
rect metal1 -6.2 [expr {$y_mux - 2.47}] -0.6 [expr {$y_mux - 2.205}]
rect metal1  0.6 [expr {$y_mux - 2.47}]  6.2 [expr {$y_mux - 2.205}]

# Drain bars and drops to the channel: outer columns land on track A, inner
# columns on track B, so that each data line crosses the other's track once
proc drain_drop {c x_drop y_track y_drain} {
    set x1 [expr {min($c - 0.61, $x_drop - 0.15)}]
    set x2 [expr {max($c + 0.61, $x_drop + 0.15)}]
    rect metal2 $x1 [expr {$y_drain - 0.15}] $x2 [expr {$y_drain + 0.15}]
    rect metal2 [expr {$x_drop - 0.15}] [expr {$y_track - 0.15}] \
                [expr {$x_drop + 0.15}] $y_drain
    via $x_drop $y_track
}
drain_drop -4.8 -4.8 $track_a $y_drain
drain_drop -1.6 -1.0 $track_b $y_drain
drain_drop  1.6  1.0 $track_b $y_drain
drain_drop  4.8  4.8 $track_a $y_drain

# ---------------------------------------------------------------------------
# Merge channel
# ---------------------------------------------------------------------------
# DL runs on track A left of the centre and on track B right of it; DLB the
# reverse. The swap gives both lines the same length on each track.
set a1 [expr {$track_a - 0.15}]
set a2 [expr {$track_a + 0.15}]
set b1 [expr {$track_b - 0.15}]
set b2 [expr {$track_b + 0.15}]

# DL
rect metal1 -4.95 $a1  0.15 $a2
rect metal1 -0.15 $b1  0.15 $a2
rect metal1 -0.15 $b1  1.15 $b2

# DLB, crossing DL on metal 2
rect metal1 -1.15 $b1 -0.35 $b2
rect metal1  0.35 $a1  4.95 $a2
via -0.5 $track_b
via  0.5 $track_a
rect metal2 -0.63 [expr {$track_b - 0.13}] 0.63 [expr {$track_b + 0.13}]
rect metal2  0.37 [expr {$track_b - 0.13}] 0.63 [expr {$track_a + 0.13}]

# ---------------------------------------------------------------------------
# Data line precharge and equalizer
# ---------------------------------------------------------------------------
device XMPCDL  dataline 1.0 1 1 0 -1.82 $y_dataline
device XMPEQD  dataline 1.0 1 1 0  0.0  $y_dataline
device XMPCDLB dataline 1.0 1 1 0  1.82 $y_dataline 1

set y_data_link [expr {$y_dataline - 0.18}]
foreach side {-1 1} {
    set x [expr {$side * $data_x}]

    # data line strap from track A to the bottom edge
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $a2
    via $x $track_a
    via $x $y_data_link
    rect metal1 [expr {$side * 1.715}] [expr {$y_data_link - 0.15}] \
                [expr {$side * 0.105}] [expr {$y_data_link + 0.15}]

    # precharge source down to the rail
    set xs [expr {$side * 2.04}]
    rect metal1 [expr {$xs - 0.115}] 0.6 [expr {$xs + 0.115}] [expr {$y_dataline - 0.6}]
}

# PCH_B gate line, joined to the upper one on the centre of each column pair,
# so that BL and BLB of a pair see the same PCH_B wiring
rect metal1 -6.55 [expr {$y_dataline + 0.5}] 6.55 [expr {$y_dataline + 0.78}]
foreach side {-1 1} {
    set x [expr {$side * 3.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$y_dataline + 0.5}] \
                [expr {$x + 0.15}] [expr {$y_bitline - 0.205}]
    via $x [expr {$y_dataline + 0.64}]
    via $x [expr {$y_bitline - 0.35}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set top [expr {$height - 0.3}]
port_label BL0    metal2 -4.95 $top -4.65 $height  1
port_label BLB0   metal2 -1.75 $top -1.45 $height  2
port_label BL1    metal2  1.45 $top  1.75 $height  3
port_label BLB1   metal2  4.65 $top  4.95 $height  4
port_label DL     metal2 -1.75 0    -1.45 0.3      5
port_label DLB    metal2  1.45 0     1.75 0.3      6
port_label PCH_B  metal1 -6.55 [expr {$y_bitline - 0.5}] -6.0 [expr {$y_bitline - 0.205}] 7
port_label SEL0_B metal1 -6.2 [expr {$y_mux - 2.47}] -5.8 [expr {$y_mux - 2.205}] 8
port_label SEL1_B metal1  5.8 [expr {$y_mux - 2.47}]  6.2 [expr {$y_mux - 2.205}] 9
port_label VDD    metal1 -0.5 [expr {$height - 0.7}] 0.5 $height 10

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------
select top cell
puts "extent [box values]"
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) [lindex $boxes 0]"
}

save mostrim_pchmux
gds write mostrim_pchmux.gds
quit -noprompt
