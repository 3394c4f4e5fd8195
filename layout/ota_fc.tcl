# ------------------------------------------------------------------------------
# ota_fc.tcl  layout of the folded-cascode OTA
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

set out_dir [output_dir]
load ota_fc_tree -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# Mirror axis x = 0: the M1, foldm and outm side on the left, the M2, foldp and
# outp side on the right. The pair is centred on y = 0.
set pair_nf  10
set pair_l   0.75
set pair_w   6

set tail_y   -16.6
set tail_nf  10
set tail_w   2

set fold_nf  4
set fold_l   4
set fold_w   55
set fold_y   40.1
set fold_x   [ring_x $fold_nf $fold_l]

set pcascode_w 64
set pcascode_l 1.5
set pcascode_y [expr {$fold_y - [ring_y $fold_w p] + [ring_y $pcascode_w p]}]
set pcascode_x [expr {2 * $fold_x + 2 * $well_edge + 0.5 + [ring_x 1 $pcascode_l]}]
set output_x   [expr {$pcascode_x + [column 0 1 $pcascode_l 1]}]

set cascode_x [expr {$output_x - 0.645}]
set cascode_y 3.6
set sink_y    -12.5
set sink_x    17.82
set sink_nf   6

set strap_x   [expr {$pcascode_x + [ring_x 1 $pcascode_l] + $well_edge + 0.7}]
set vdd_y     79.0
set ncas_y    9.5
set output_y  14.0

# CMFB switch row, its metal 3 tracks, and the capacitor row below them
set switch_y -24.5
set rfsh_y   [expr {$switch_y + 1.275}]
set rfshb_y  [expr {$switch_y - 1.275}]

set vcm_track    -28.0
set store_track  -28.8
set out_track    -29.6
set hold_track   -30.4
set nbias_track  -31.2
set cmfb_track   -32.0

# top edge of the MIM layer, 1.45 um below the cmfb track (rule 1.34 um)
set cap_top -33.6

# ------------------------------------------------------------------------------
# input pair M1 M2
# ------------------------------------------------------------------------------
# Ten fingers of W 6 in one row: dummy, M1 M1 M2 M2 M2 M2 M1 M1, dummy. Each
# schematic device (W 24) is four fingers, and every column between two
# fingers of one device is a drain, so foldm and foldp each own two drain
# columns. The dummies share the end tail columns, and their gates are on the
# tail too: the end fingers of M1 face the dummy gates, and a neighbour that
# follows the input common mode keeps that extra coupling out of the offset.
device XPAIR sky130_fd_pr__nfet_01v8_lvt 0 0 [dict merge $ringed \
    [list w $pair_w l $pair_l nf $pair_nf]]

set pair_pad    [pad_y $pair_w n]
set pair_ring   [ring_y $pair_w n]
set foldm_cols  {2 8}
set foldp_cols  {4 6}
set tail_cols   {1 3 5 7 9}
set inp_fingers {1 2 7 8}
set inm_fingers {3 4 5 6}

# dummies: outer columns and gates on the tail
foreach {from to} {0 1 9 10} {
    foreach y {-1.5 1.5} {
        hwire m1 $y [column 0 $pair_nf $pair_l $from] [column 0 $pair_nf $pair_l $to]
    }
}
foreach dummy {0 9} end {0 10} {
    set x [finger 0 $pair_nf $pair_l $dummy]
    set column_x [column 0 $pair_nf $pair_l $end]
    set outer [expr {$column_x + ($column_x > $x ? 0.115 : -0.115)}]
    foreach side {1 -1} {
        rect m1 $outer [expr {$side * 2.9}] $x [expr {$side * ($pair_pad + 0.115)}]
    }
}

# Inputs: M1 gates from above, M2 gates from below, both buses over the whole
# row and out by the same length, inp to the left and inm to the right.
set input_port 8.5
hwire m2  $pair_pad -8.8 5.3
hwire m2 -$pair_pad -5.3 8.8
foreach index $inp_fingers {
    contact via1 [finger 0 $pair_nf $pair_l $index] $pair_pad
}
foreach index $inm_fingers {
    contact via1 [finger 0 $pair_nf $pair_l $index] -$pair_pad
}

# Every source and drain column rises to metal 3 and crosses both input
# buses. Above and below the row the collectors are placed so that a turn of
# 180 degrees about the row centre maps inp to inm, foldm to foldp and the
# tail to itself: each collector has its image on the other side, tied to
# its own net where the image lies over one of its risers.
set riser 7.45
for {set index 1} {$index <= 9} {incr index} {
    set x [column 0 $pair_nf $pair_l $index]
    stack $x 0 m1 m3
    vwire m3 $x -$riser $riser
}

set tail_bus  5.5
set near_bus  6.3
set far_bus   7.1
set fold_exit 11.0
set foldm_y   $near_bus
set foldp_y   $far_bus
set pair_edge [expr {[column 0 $pair_nf $pair_l 1] - 0.2}]
set near_end  [expr {[column 0 $pair_nf $pair_l 8] + 0.2}]
set far_end   [expr {[column 0 $pair_nf $pair_l 4] - 0.2}]
foreach side {1 -1} {
    hwire m2 [expr {$side * $tail_bus}] $pair_edge [expr {-$pair_edge}]
    hwire m2 [expr {$side * $near_bus}] [expr {-$side * $fold_exit}] [expr {$side * $near_end}]
    hwire m2 [expr {$side * $far_bus}] [expr {$side * $far_end}] [expr {$side * $fold_exit}]
    foreach index $tail_cols {
        contact via2 [column 0 $pair_nf $pair_l $index] [expr {$side * $tail_bus}]
    }
}
foreach index $foldm_cols {
    contact via2 [column 0 $pair_nf $pair_l $index] $near_bus
}
foreach index $foldp_cols {
    contact via2 [column 0 $pair_nf $pair_l $index] $far_bus
    contact via2 [column 0 $pair_nf $pair_l $index] -$near_bus
}
contact via2 [column 0 $pair_nf $pair_l 2] -$far_bus

# ------------------------------------------------------------------------------
# tail M3
# ------------------------------------------------------------------------------
# Ten W 2 fingers, the unit of the nbias diode in the bias tree and of the
# sinks, so that the narrow-width current of the unit cancels in the mirror. The row sits
# below the sinks' cmfb line, with its gate contacts on the lower side only.
# The generator then centres the ring on the row and its single contact row,
# which lifts the diffusion 0.155 above the origin.
device XM3 sky130_fd_pr__nfet_01v8 0 $tail_y [dict merge $ringed [list w $tail_w l 1 nf $tail_nf topc 0]]
set tail_row    [expr {$tail_y + 0.155}]
set tail_pad    [expr {$tail_row - [pad_y $tail_w n]}]
set tail_ring_x [ring_x $tail_nf 1]
set tail_top    [expr {$tail_y + 0.63 + $tail_w / 2.0}]
set tail_bottom [expr {$tail_y - 0.63 - $tail_w / 2.0}]

# Drains on the odd columns, tied on metal 3 because cmfb crosses the row on
# metal 2. The riser from the pair's centre column keeps its upper end, the
# image of the lower one near the pair.
set riser_top 10.6
vwire m3 0 $riser_top $tail_row
hwire m3 $tail_row [column 0 $tail_nf 1 1] [column 0 $tail_nf 1 [expr {$tail_nf - 1}]]
for {set index 1} {$index < $tail_nf} {incr index 2} {
    stack [column 0 $tail_nf 1 $index] $tail_row m1 m3
}

# sources up to the ring, the end columns sideways
for {set index 2} {$index < $tail_nf} {incr index 2} {
    vwire m1 [column 0 $tail_nf 1 $index] $tail_row $tail_top 0.23
}
foreach side {-1 1} {
    set x [expr {-$side * [column 0 $tail_nf 1 0]}]
    hwire m1 $tail_row $x [expr {$side * $tail_ring_x}] 0.4
}

# nbias on the gate contacts
set gate_end [expr {[finger 0 $tail_nf 1 [expr {$tail_nf - 1}]] + 0.48}]
hwire m1 $tail_pad -$gate_end $gate_end 0.23

# ------------------------------------------------------------------------------
# NMOS cascodes M8 M9 and sinks M10 M11
# ------------------------------------------------------------------------------
# The drains of M8 and M9 sit under the drains of the PMOS cascodes, so each
# output runs straight down on metal 3. Each sink is six W 2 fingers, the
# bias unit of the tail and of the nbias diode. The CMFB stores nbias as the
# sinks' gate level, so a wider finger with its higher current per width
# would move the output common mode (12 to 26 mV with one W 12 finger).
set cascode_ring [ring_x 1 1]
set sink_row     [expr {$sink_y + 0.155}]
set sink_pad     [expr {$sink_row - [pad_y 2 n]}]
set sink_top     [expr {$sink_y + 1.63}]
set cmfb_drop    14.4
set cmfb_line    -14.845
foreach side {-1 1} name {M8 M9} sink {M10 M11} {
    set x  [expr {$side * $cascode_x}]
    set xs [expr {$side * $sink_x}]
    device X$name sky130_fd_pr__nfet_01v8 $x $cascode_y [dict merge $ringed {w 8 l 1 nf 1}]
    device X$sink sky130_fd_pr__nfet_01v8 $xs $sink_y [dict merge $ringed [list w 2 l 1 nf $sink_nf topc 0]]

    set outer [expr {$x + $side * 0.645}]
    set inner [expr {$x - $side * 0.645}]

    # sink node: drains on the odd columns, the outermost under the cascode
    contact via1 $inner [expr {$cascode_y - 3.0}]
    vwire m2 $inner $sink_row [expr {$cascode_y - 3.0}]
    hwire m2 $sink_row [column $xs $sink_nf 1 1] [column $xs $sink_nf 1 5]
    for {set index 1} {$index < $sink_nf} {incr index 2} {
        contact via1 [column $xs $sink_nf 1 $index] $sink_row
    }

    # sources up to the ring
    for {set index 0} {$index <= $sink_nf} {incr index 2} {
        vwire m1 [column $xs $sink_nf 1 $index] $sink_row $sink_top 0.23
    }

    # output
    stack $outer [expr {$cascode_y + 2.0}] m1 m3

    # ncas up to a line above the pair
    contact via1 $x [expr {$cascode_y + [pad_y 8 n]}]
    vwire m2 $x [expr {$cascode_y + [pad_y 8 n]}] $ncas_y

    # The chargeamp runs its inputs down over the sinks on metal 4, and this
    # vss plate keeps their fringe field off the cmfb gates.
    rect m3 [expr {$side * ($sink_x - 4.2)}] [expr {$sink_y - 1.9}] \
        [expr {$side * ($output_x - 0.6)}] [expr {$sink_y + 1.9}]
    stack [expr {$side * 20.0}] [expr {$sink_y - 1.63}] m1 m3

    # cmfb on the gate contacts, down to the cmfb line
    set ends [lsort -real [list [finger $xs $sink_nf 1 0] [finger $xs $sink_nf 1 [expr {$sink_nf - 1}]]]]
    hwire m1 $sink_pad [expr {[lindex $ends 0] - 0.48}] [expr {[lindex $ends 1] + 0.48}] 0.23
    contact via1 [expr {$side * $cmfb_drop}] $sink_pad
    vwire m2 [expr {$side * $cmfb_drop}] $cmfb_line $sink_pad
}
hwire m2 $ncas_y -$cascode_x $cascode_x
hwire m2 $cmfb_line -$cmfb_drop $cmfb_drop

# ------------------------------------------------------------------------------
# fold sources M4 M5
# ------------------------------------------------------------------------------
# Each is one row of four fingers of W 55 L 4 (the schematic's 22 units of
# W 10 L 4), sources outermost, the two rows mirrored and sharing a ring side
# on the axis. One row of eight would leave its middle more than 15 um from
# an n-tap.
foreach side {-1 1} name {M4 M5} {
    device X$name sky130_fd_pr__pfet_01v8_lvt [expr {$side * $fold_x}] $fold_y \
        [dict merge $ringed [list w $fold_w l $fold_l nf $fold_nf]]
}
set fold_ring   [expr {2 * $fold_x}]
set fold_bus_y  14.5
set vdd_bus_y   64.5
set pbias_y     [expr {$fold_y + [pad_y $fold_w p]}]

proc fold_column {side i} {
    global fold_x fold_nf fold_l
    return [expr {$side * [column $fold_x $fold_nf $fold_l $i]}]
}

# drains
foreach side {-1 1} {
    hwire m2 $fold_bus_y [expr {$side * ($pcascode_x - 0.695)}] [expr {[fold_column $side 1] - $side * 0.2}]
    foreach index {1 3} {
        contact via1 [fold_column $side $index] $fold_bus_y
    }
}

# sources and rings
hwire m2 $vdd_bus_y -$fold_ring $fold_ring
foreach side {-1 1} {
    foreach index {0 2 4} {
        contact via1 [fold_column $side $index] $vdd_bus_y
    }
    contact via1 [expr {$side * $fold_ring}] $vdd_bus_y
}
contact via1 0 $vdd_bus_y

# pbias on the upper gate contacts
set pbias_end [expr {[finger $fold_x $fold_nf $fold_l 3] + $fold_l / 2.0 - 0.02}]
hwire m1 $pbias_y -$pbias_end $pbias_end 0.23
contact via1 0 $pbias_y
vwire m2 0 $pbias_y 70.0

# ------------------------------------------------------------------------------
# PMOS cascodes M6 M7
# ------------------------------------------------------------------------------
set pcas_y    [expr {$pcascode_y + [pad_y $pcascode_w p]}]
set pring_top [expr {$pcascode_y + [ring_y $pcascode_w p]}]
set pring_in  [expr {$pcascode_x - [ring_x 1 $pcascode_l]}]
foreach side {-1 1} name {M6 M7} {
    set x [expr {$side * $pcascode_x}]
    device X$name sky130_fd_pr__pfet_01v8_lvt $x $pcascode_y \
        [dict merge $ringed [list w $pcascode_w l $pcascode_l nf 1]]
    set outer [expr {$side * $output_x}]
    set inner [expr {$x - $side * 0.895}]

    # source on the fold bus, drain down to the NMOS cascode
    contact via1 $inner $fold_bus_y
    stack $outer $output_y m1 m3
    vwire m3 $outer $out_track $output_y

    # rings of the fold rows and the cascode tied together
    foreach y {20.0 40.0 60.0} {
        rect m1 [expr {$side * $fold_ring}] [expr {$y - 0.2}] [expr {$side * $pring_in}] [expr {$y + 0.2}]
    }

    contact via1 $x $pcas_y
    contact via1 [expr {$x + $side * 0.9}] $pring_top
    vwire m2 [expr {$x + $side * 0.9}] $pring_top $vdd_y
}
hwire m2 $pcas_y -$pcascode_x $pcascode_x
set well_x [expr {$pcascode_x + [ring_x 1 $pcascode_l] + $well_edge}]
rect nwell -$well_x [expr {$fold_y - [ring_y $fold_w p] - $well_edge}] $well_x [expr {$pring_top + $well_edge}]

# fold drains to the pair
foreach side {-1 1} y [list $foldm_y $foldp_y] {
    set x [expr {$side * $fold_exit}]
    contact via2 $x $y
    contact via2 $x $fold_bus_y
    vwire m3 $x $y $fold_bus_y
}

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
hwire m2 $vdd_y [expr {-$strap_x - 0.25}] [expr {$strap_x + 0.25}] 0.6
foreach side {-1 1} {
    set x [expr {$side * $strap_x}]
    contact via2 $x $vdd_y
    vwire m3 $x $switch_y $vdd_y 0.5
}

# NMOS rings: pair to tail (and the image of that strap above the pair),
# that strap to the sinks
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.2}] $tail_top -$pair_ring
    vwire m1 [expr {$side * 1.2}] $pair_ring 7.815
    hwire m1 $sink_y [expr {$side * 1.2}] [expr {$side * ($sink_x - 4.3)}] 0.4
    vwire m1 [expr {$side * ($cascode_x - $cascode_ring)}] [expr {$sink_y + 1.5}] [expr {$cascode_y - 4.6}] 0.4
    vwire m1 [expr {$side * ($sink_x + [ring_x $sink_nf 1])}] $sink_y -7.8 0.4
}

# ------------------------------------------------------------------------------
# CMFB switches
# ------------------------------------------------------------------------------
# One row per side, mirrored: MDB, MB|MC, MDC, MI|MR in one p-tap ring, and
# the PMOS halves of the two transmission gates in their own wells outside it.
# The interleaved gate contacts of the L 0.15 pairs put every cmfb_rfsh gate
# on the upper line and every cmfb_rfsh_b gate on the lower one.
# A switch column down to its track. Adjacent columns 0.44 apart take their
# vias at alternate heights.
proc switch_column {side x net dy} {
    global switch_y
    upvar track_of track_of
    set x [expr {$side * $x}]
    set y [expr {$switch_y + $dy}]
    set track [dict get $track_of $net]
    contact via1 $x $y
    vwire m2 $x $track $y 0.2
    contact via2 $x $track
}

set track_of [dict create vcm $vcm_track store $store_track out $out_track \
    hold $hold_track nbias $nbias_track cmfb $cmfb_track]

foreach side {-1 1} tag {m p} orient {h 0} {
    device XMDB$tag sky130_fd_pr__nfet_01v8_lvt [expr {$side * 1.5}] $switch_y {w 0.42 l 0.2 nf 1 guard 0} $orient
    device XMBC$tag sky130_fd_pr__nfet_01v8_lvt [expr {$side * 3.1}] $switch_y {w 0.84 l 0.2 nf 2 guard 0} $orient
    device XMDC$tag sky130_fd_pr__nfet_01v8_lvt [expr {$side * 4.7}] $switch_y {w 0.42 l 0.2 nf 1 guard 0} $orient
    device XMIR$tag sky130_fd_pr__nfet_01v8_lvt [expr {$side * 6.5}] $switch_y {w 2 l 0.15 nf 2 guard 0} $orient
    device XMPP$tag sky130_fd_pr__pfet_01v8_lvt [expr {$side * 10.8}] $switch_y [dict merge $ringed {w 4 l 0.35 nf 2}] $orient

    # dummies: both sides of each shorted, gate to its line, the unused gate
    # contact widened for the metal 1 area rule
    foreach x {1.5 4.7} line [list $rfsh_y $rfshb_y] pad {0.485 -0.485} {
        rect m1 [expr {$side * ($x - 0.245)}] [expr {$switch_y - 0.1}] [expr {$side * ($x + 0.245)}] [expr {$switch_y + 0.1}]
        vwire m1 [expr {$side * $x}] [expr {$switch_y + $pad}] $line 0.23
        hwire m1 [expr {$switch_y - $pad}] [expr {$side * ($x - 0.225)}] [expr {$side * ($x + 0.225)}] 0.23
    }

    # MB and MC gates to their lines
    vwire m1 [expr {$side * 2.855}] [expr {$switch_y - 0.695}] $rfshb_y 0.23
    vwire m1 [expr {$side * 3.345}] [expr {$switch_y + 0.695}] $rfsh_y 0.23

    # sources and drains to their tracks
    switch_column $side 1.255 hold   0
    switch_column $side 2.61  nbias  0.2
    switch_column $side 3.1   hold  -0.2
    switch_column $side 3.59  cmfb   0.2
    switch_column $side 4.455 cmfb   0
    switch_column $side 6.06  vcm   -0.55
    switch_column $side 6.5   store  0.25
    switch_column $side 6.94  out   -0.55

    # PMOS halves
    foreach x {10.16 10.8 11.44} net {vcm store out} {
        set x [expr {$side * $x}]
        set y [expr {$switch_y - 0.8}]
        contact via1 $x $y
        vwire m2 $x [dict get $track_of $net] $y 0.2
        contact via2 $x [dict get $track_of $net]
    }

    # PMOS gates: MI on the late refresh, MR on its complement, both from above. The
    # unused lower contacts are too small alone for the metal 1 area rule.
    foreach x {10.48 11.12} {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.155}] [expr {$switch_y - 2.565}] [expr {$x + 0.155}] [expr {$switch_y - 2.205}]
    }
    set gate_y [expr {$switch_y + 2.32}]
    contact via1 [expr {$side * 10.48}] $gate_y
    hwire m2 $gate_y [expr {$side * 8.8}] [expr {$side * 10.48}]
    vwire m2 [expr {$side * 8.8}] $rfsh_y $gate_y
    contact via1 [expr {$side * 8.8}] $rfsh_y
    contact via1 [expr {$side * 11.12}] $gate_y
    vwire m2 [expr {$side * 11.12}] $gate_y [expr {$switch_y + 3.4}]
    hwire m2 [expr {$switch_y + 3.4}] [expr {$side * 8.2}] [expr {$side * 11.12}]
    vwire m2 [expr {$side * 8.2}] $rfshb_y [expr {$switch_y + 3.4}]
    contact via1 [expr {$side * 8.2}] $rfshb_y

    # PMOS ring to the vdd strap
    contact via1 [expr {$side * 12.01}] $switch_y
    hwire m2 $switch_y [expr {$side * 12.01}] [expr {$side * $strap_x}]
    contact via2 [expr {$side * $strap_x}] $switch_y

    # side tracks
    hwire m3 $store_track [expr {$side * 6.4}] [expr {$side * 12.2}]
    hwire m3 $out_track   [expr {$side * 6.84}] [expr {$side * ($output_x + 0.15)}]
    hwire m3 $hold_track  [expr {$side * 1.18}] [expr {$side * 3.25}]
}

# shared tracks
hwire m3 $vcm_track   -10.26 10.26
hwire m3 $nbias_track -2.76 2.76
hwire m3 $cmfb_track  -5.02 5.02

# Gate lines. The hold-side switches and their dummies take the refresh
# phases on the centre segments, the top-plate switches the late phases on
# the outer ones.
hwire m1 $rfsh_y  -5.3 5.3 0.23
hwire m1 $rfshb_y -5.3 5.3 0.23
foreach side {-1 1} {
    hwire m1 $rfsh_y  [expr {$side * 5.6}] [expr {$side * 8.8}] 0.23
    hwire m1 $rfshb_y [expr {$side * 5.6}] [expr {$side * 8.2}] 0.23
}

# cmfb and nbias down from the core
vwire m2 0.645 $cmfb_track $cmfb_line
contact via2 0.645 $cmfb_track
contact via1 -0.45 $tail_pad
vwire m2 -0.45 $nbias_track $tail_pad 0.2
contact via2 -0.45 $nbias_track

# p-tap ring of the switch row, tied up to the tail ring
set switch_ring [expr {$switch_y + 2.2}]
set_box -8.3 [expr {$switch_y - 2.2}] 8.3 $switch_ring
sky130::subconn_guard_draw
hwire m1 $switch_ring -7.0 7.0 0.23
for {set x -6.5} {$x <= 6.5} {set x [expr {$x + 1.0}]} {
    rect mcon [expr {$x - 0.2}] [expr {$switch_ring - 0.085}] [expr {$x + 0.2}] [expr {$switch_ring + 0.085}]
}
foreach side {-1 1} {
    vwire m1 [expr {$side * 1.2}] $switch_ring $tail_bottom
}

# ------------------------------------------------------------------------------
# refresh delay
# ------------------------------------------------------------------------------
# The top-plate switches MR and MI take the refresh through two inverters on
# each side, so the cmfb-side switches MC and MB always open first and the
# top-plate charge never reaches Cc. Single fingers with the gate contact
# below: A (rfsh in, late_b out) on the inner column, B (late_b in, late
# out) on the outer one, NMOS below the shared n-well of the PMOS.
set delay_a     13.7
set delay_b     17.9
set delay_ny    -20.4
set delay_py    -16.6
set late_y      -15.6
set late_drop   9.9
set late_b_jog  12.5
set late_jog    19.2
set n_row       [expr {$delay_ny + 0.155}]
set p_row       [expr {$delay_py + 0.155}]
set n_gate      [expr {$n_row - [pad_y 0.65 n]}]
set p_gate      [expr {$p_row - [pad_y 1 p]}]
set n_ring_top  [expr {$delay_ny + 0.63 + 0.325}]
set p_ring_top  [expr {$delay_py + 0.675 + 0.5}]
set n_ring_bot  [expr {$delay_ny - 0.63 - 0.325}]
foreach side {-1 1} tag {m p} orient {h 0} {
    foreach stage {A B} x [list $delay_a $delay_b] {
        set x [expr {$side * $x}]
        device XMI${stage}${tag}n sky130_fd_pr__nfet_01v8 $x $delay_ny \
            [dict merge $ringed {w 0.65 l 0.15 nf 1 topc 0 viagl 60 viagr 60 viagt 60 viagb 60}] $orient
        device XMI${stage}${tag}p sky130_fd_pr__pfet_01v8_hvt $x $delay_py \
            [dict merge $ringed {w 1 l 0.15 nf 1 topc 0 viagl 60 viagr 60 viagt 60 viagb 60}] $orient

        # sources up to the rings, drains out on metal 2
        set source [expr {$x + $side * 0.22}]
        set drain  [expr {$x - $side * 0.22}]
        vwire m1 $source $n_row [expr {$n_ring_top + 0.4}] 0.23
        vwire m1 $source $p_row [expr {$p_ring_top + 0.4}] 0.23
        contact via1 $drain $n_row
        contact via1 $drain $p_row
    }
    rect nwell [expr {$side * 12.6}] -18.1 [expr {$side * 19.0}] -15.1

    # refresh in from the centre segment to both A gates
    set a [expr {$side * $delay_a}]
    stack [expr {$side * 5.0}] $rfsh_y m1 m3
    route m3 0.3 [expr {$side * 5.0}] $rfsh_y $a $rfsh_y $a $p_gate
    stack $a $n_gate m1 m3
    stack $a $p_gate m1 m3

    # late_b: A drains, B gates, the MR PMOS route
    set drain_a [expr {$side * ($delay_a - 0.22)}]
    set jog     [expr {$side * $late_b_jog}]
    set b       [expr {$side * $delay_b}]
    hwire m2 $n_row $jog $drain_a
    hwire m2 $p_row $jog $drain_a
    vwire m2 $jog -21.6 $p_row
    hwire m2 -21.6 $jog $b
    hwire m2 [expr {$switch_y + 3.4}] [expr {$side * 11.12}] $jog
    contact via2 $b -21.6
    vwire m3 $b -21.6 $p_gate
    stack $b $n_gate m1 m3
    stack $b $p_gate m1 m3

    # late: B drains, over the top to the MI PMOS route
    set drain_b [expr {$side * ($delay_b - 0.22)}]
    set jog     [expr {$side * $late_jog}]
    set drop    [expr {$side * $late_drop}]
    hwire m2 $n_row $drain_b $jog
    hwire m2 $p_row $drain_b $jog
    vwire m2 $jog $n_row $late_y
    contact via2 $jog $late_y
    route m3 0.3 $jog $late_y $drop $late_y $drop $gate_y
    contact via2 $drop $gate_y

    # NMOS rings to the switch-row ring, PMOS rings to the vdd strap
    route m1 0.23 [expr {$side * 6.9}] -22.3 [expr {$side * 6.9}] -21.2 [expr {$side * 12.45}] -21.2 \
        [expr {$side * 12.45}] $delay_ny [expr {$side * 13.0}] $delay_ny
    hwire m1 $delay_ny [expr {$side * 14.4}] [expr {$side * 17.2}] 0.23
    hwire m1 $delay_py [expr {$side * 14.4}] [expr {$side * 17.2}] 0.23
    hwire m1 $delay_py [expr {$side * 18.6}] [expr {$side * $strap_x}] 0.23
    stack [expr {$side * $strap_x}] $delay_py m1 m3
}

# ------------------------------------------------------------------------------
# CMFB capacitors
# ------------------------------------------------------------------------------
# Cs (C3, C4) of W 12.8 L 22.6 beside the axis and Cc (C1, C2) of W 6.4 L 14.4
# at the edges, all hanging from cap_top. The generator's bottom plate is the
# whole metal 3 block with a strip to the east, its top plate the metal 4 over
# the MIM layer, and its origin 0.73 um from the MIM centre. Extraction reads
# W along x and L along y, and the generator draws w along x, so Cs, turned
# to put its strip below, is drawn with w and l swapped.
# The chargeamp brings outp and outm down on metal 4 over the Cc top plates
# of the same nets, so the Cc strips face the axis. Its inputs cross the
# tracks and Cs on metal 5 over the Cs centre, where a wide store riser
# shields them from the cmfb track.
set cs_x      7.2
set cs_y      [expr {$cap_top - 11.3}]
set cc_x      19.9
set cc_y      [expr {$cap_top - 7.2}]
set cmfb_drop 15.5
set hold_via  -33.0
set store_x   $cs_x
set store_w   2.6

foreach side {-1 1} cc {XC2 XC1} cs {XC4 XC3} orient {0 h} {
    device $cs sky130_fd_pr__cap_mim_m3_1 [expr {$side * $cs_x}] [expr {$cs_y - 0.73}] {w 22.6 l 12.8} 90
    device $cc sky130_fd_pr__cap_mim_m3_1 [expr {$side * ($cc_x - 0.73)}] $cc_y {w 6.4 l 14.4} $orient

    # Cc bottom plate to the cmfb track, drawn out to the strip
    hwire m3 $cmfb_track [expr {$side * 4.8}] [expr {$side * ($cmfb_drop + 0.15)}]
    vwire m3 [expr {$side * $cmfb_drop}] $cap_top $cmfb_track

    # Cc top plate to the output track
    vwire m4 [expr {$side * $cc_x}] [expr {$cap_top - 0.5}] $out_track 0.5
    contact via3 [expr {$side * $cc_x}] $out_track

    # Cs bottom plate up to the hold track on metal 2, under the cmfb track
    set x [expr {$side * 3.1}]
    vwire m2 $x $hold_via $hold_track 0.2
    contact via2 $x $hold_via
    # As wide as the via landing: a step of 0.04 um there leaves a notch
    # against the plate that fails the metal 3 and MIM spacing rules.
    vwire m3 $x $cap_top $hold_via 0.38

    # Cs top plate to the store track
    vwire m4 [expr {$side * $store_x}] [expr {$cap_top - 0.5}] $store_track $store_w
    contact via3 [expr {$side * $store_x}] $store_track
}

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
set ports [list \
    inp         m2 -$input_port $pair_pad \
    inm         m2  $input_port -$pair_pad \
    outp        m3  $output_x -20.0 \
    outm        m3 -$output_x -20.0 \
    cmfb        m2  0.645 -20.5 \
    vcm         m3  0 $vcm_track \
    cmfb_rfsh   m1 -4.0 $rfsh_y \
    cmfb_rfsh_b m1 -4.0 $rfshb_y \
    nbias       m2 -0.45 -21.0 \
    pbias       m2  0 69.8 \
    ncas        m2  0 $ncas_y \
    pcas        m2  0 $pcas_y \
    vdd         m2  0 $vdd_y \
    vss         m1 -5.0 $switch_ring]
set index 1
foreach {name layer x y} $ports {
    label_port $name $layer $x $y $index
    incr index
}

# ------------------------------------------------------------------------------
# flat cell and output
# ------------------------------------------------------------------------------
select top cell
flatten ota_fc
load ota_fc
property FIXED_BBOX ""
select top cell
set bbox [box values]
puts "ota_fc size: [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}] um"
cd $out_dir
save ota_fc
gds write ota_fc
quit -noprompt
