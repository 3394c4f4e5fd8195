# ------------------------------------------------------------------------------
# transmission_gate.tcl  slices of transmission gates, PMOS over NMOS
# ------------------------------------------------------------------------------

# A slice is centred on x = 0 with the NMOS centred on y = 0, so slices abut
# in a row and share their rails and n-well. a and en_b leave at the top, b
# and en at the bottom, all on metal 2. The PMOS is two fingers of half its
# width, with a on its outer columns.

# ------------------------------------------------------------------------------
# geometry from the sizes
# ------------------------------------------------------------------------------
proc slice_geometry {nmos_w nmos_l pmos_w pmos_l} {
    set nmos_ring [ring_y $nmos_w n]
    set pmos_ring [ring_y [expr {$pmos_w / 2.0}] p]
    set pmos_y    [expr {$nmos_ring + $pmos_ring + 0.985}]
    dict create \
        pitch    [expr {2.0 * ([ring_x 2 $pmos_l] + 0.265) + 0.45}] \
        pmos_y   $pmos_y \
        top      [expr {$pmos_y + $pmos_ring + 0.57}] \
        bottom   [expr {-$nmos_ring - 0.515}] \
        vss_rail [expr {-$nmos_ring}] \
        vdd_rail [expr {$pmos_y + $pmos_ring}] \
        well     [expr {$pmos_ring + 0.265}] \
        a_x      [expr {-($pmos_l + 0.29)}] \
        b_x      [expr {($nmos_l + 0.29) / 2.0}] \
        en_b_x   0.3 \
        en_x     [expr {-([ring_x 1 $nmos_l] - 0.46)}]
}

# ------------------------------------------------------------------------------
# one slice
# ------------------------------------------------------------------------------
proc transmission_gate_slice {name x nmos_w nmos_l pmos_w pmos_l} {
    global ringed
    set g [slice_geometry $nmos_w $nmos_l $pmos_w $pmos_l]
    set pmos_y   [dict get $g pmos_y]
    set top      [dict get $g top]
    set bottom   [dict get $g bottom]
    set nmos_pad [pad_y $nmos_w n]
    set pmos_pad [pad_y [expr {$pmos_w / 2.0}] p]
    set nmos_col [expr {($nmos_l + 0.29) / 2.0}]
    set pmos_col [expr {$pmos_l + 0.29}]

    device ${name}N sky130_fd_pr__nfet_01v8_lvt $x 0 \
        [dict merge $ringed [list w $nmos_w l $nmos_l nf 1]]
    device ${name}P sky130_fd_pr__pfet_01v8_lvt $x $pmos_y \
        [dict merge $ringed [list w [expr {$pmos_w / 2.0}] l $pmos_l nf 2]]

    # a: outer PMOS columns and the left NMOS column, up to the top
    set a_y [expr {$pmos_y + 1.0}]
    foreach dx [list -$pmos_col $pmos_col] {
        contact via1 [expr {$x + $dx}] $a_y
    }
    hwire m2 $a_y [expr {$x - $pmos_col}] [expr {$x + $pmos_col}] 0.26
    contact via1 [expr {$x - $nmos_col}] 1.0
    hwire m2 1.0 [expr {$x - $pmos_col}] [expr {$x - $nmos_col}] 0.26
    vwire m2 [expr {$x - $pmos_col}] 1.0 $top 0.2

    # b: middle PMOS column and the right NMOS column, down to the bottom
    set gap_y [expr {$pmos_y / 2.0}]
    contact via1 $x [expr {$pmos_y - 1.0}]
    vwire m2 $x $gap_y [expr {$pmos_y - 1.0}] 0.2
    hwire m2 $gap_y $x [expr {$x + $nmos_col}] 0.2
    contact via1 [expr {$x + $nmos_col}] -1.0
    vwire m2 [expr {$x + $nmos_col}] $bottom $gap_y 0.2

    # en_b on the upper PMOS gate contacts; the lower pair is joined for the
    # metal 1 area rule
    set half [expr {$pmos_col / 2.0 + $pmos_l / 2.0 - 0.02}]
    foreach y [list [expr {$pmos_y + $pmos_pad}] [expr {$pmos_y - $pmos_pad}]] {
        hwire m1 $y [expr {$x - $half}] [expr {$x + $half}] 0.23
    }
    set en_b_x [expr {$x + [dict get $g en_b_x]}]
    contact via1 $en_b_x [expr {$pmos_y + $pmos_pad}]
    vwire m2 $en_b_x [expr {$pmos_y + $pmos_pad}] $top 0.2

    # en on the lower NMOS gate contact, the upper one widened for the area rule
    set en_x  [expr {$x + [dict get $g en_x]}]
    set inner [expr {[ring_x 1 $nmos_l] - 0.39}]
    hwire m1 -$nmos_pad [expr {$en_x - 0.12}] [expr {$x + 0.145}] 0.23
    hwire m1 $nmos_pad [expr {$x - $inner}] [expr {$x + $inner}] 0.23
    contact via1 $en_x -$nmos_pad
    vwire m2 $en_x $bottom -$nmos_pad 0.2
}

# ------------------------------------------------------------------------------
# rails and n-well over a row of slices
# ------------------------------------------------------------------------------
proc transmission_gate_rails {geometry left right} {
    set pmos_y [dict get $geometry pmos_y]
    set well   [dict get $geometry well]
    hwire m1 [dict get $geometry vss_rail] $left $right 0.23
    hwire m1 [dict get $geometry vdd_rail] $left $right 0.23
    rect nwell $left [expr {$pmos_y - $well}] $right [expr {$pmos_y + $well}]
}

# ------------------------------------------------------------------------------
# a whole cell, optionally with dummies of half size on b
# ------------------------------------------------------------------------------
proc transmission_gate {cell nmos_w nmos_l pmos_w pmos_l with_dummies} {
    global ringed
    set g      [slice_geometry $nmos_w $nmos_l $pmos_w $pmos_l]
    set pitch  [dict get $g pitch]
    set pmos_y [dict get $g pmos_y]
    set top    [dict get $g top]
    set bottom [dict get $g bottom]
    load ${cell}_tree -silent
    box values 0 0 0 0

    transmission_gate_slice X 0 $nmos_w $nmos_l $pmos_w $pmos_l
    set right [expr {$pitch / 2.0}]

    if {$with_dummies} {
        # The dummies sit in a second slice, both sides on b: the NMOS gate on
        # en_b and the PMOS gate on en, so each takes up part of the channel
        # charge of its own device. The NMOS dummy's ring carries metal 1 on
        # its top and bottom only, because strips on all four sides would end
        # too close at its corners.
        set x      $pitch
        set right  [expr {1.5 * $pitch}]
        set dummy_nmos_w [expr {$nmos_w / 2.0}]
        set dummy_pmos_w [expr {$pmos_w / 2.0}]
        set nmos_col [expr {($nmos_l + 0.29) / 2.0}]
        set pmos_col [expr {($pmos_l + 0.29) / 2.0}]
        device XDN sky130_fd_pr__nfet_01v8_lvt $x 0 \
            [dict merge $ringed [list w $dummy_nmos_w l $nmos_l nf 1 viagl 0 viagr 0]]
        device XDP sky130_fd_pr__pfet_01v8_lvt $x $pmos_y \
            [dict merge $ringed [list w $dummy_pmos_w l $pmos_l nf 1]]

        # sides of each dummy joined over its gate, and on to b
        foreach y [list -0.5 [expr {$pmos_y - 1.0}]] half [list $nmos_col $pmos_col] {
            hwire m1 $y [expr {$x - $half - 0.115}] [expr {$x + $half + 0.115}] 0.4
            contact via1 $x $y
        }
        hwire m2 -0.5 $nmos_col $x 0.26
        hwire m2 [expr {$pmos_y - 1.0}] 0 $x 0.26

        # NMOS dummy gate up to en_b
        set gate_y [pad_y $dummy_nmos_w n]
        set en_b_x [dict get $g en_b_x]
        contact via1 $x $gate_y
        hwire m2 $gate_y $x [expr {$x + 1.0}] 0.26
        vwire m2 [expr {$x + 1.0}] $gate_y [expr {$top - 0.3}] 0.2
        hwire m2 [expr {$top - 0.3}] $en_b_x [expr {$x + 1.0}] 0.2
        hwire m1 -$gate_y [expr {$x - 0.3}] [expr {$x + 0.3}] 0.23

        # PMOS dummy gate down to en on metal 3, over b
        set gate_y [expr {$pmos_y - [pad_y $dummy_pmos_w p]}]
        set en_x   [dict get $g en_x]
        stack $x $gate_y m1 m3
        vwire m3 $x [expr {$bottom + 0.15}] $gate_y
        hwire m3 [expr {$bottom + 0.3}] $en_x [expr {$x + 0.15}]
        stack $en_x [expr {$bottom + 0.3}] m2 m3
        hwire m1 [expr {$pmos_y + [pad_y $dummy_pmos_w p]}] [expr {$x - 0.3}] [expr {$x + 0.3}] 0.23
    }
    transmission_gate_rails $g [expr {-$pitch / 2.0}] $right

    set ports [list \
        a    m2 [dict get $g a_x]    [expr {$top - 0.1}] \
        b    m2 [dict get $g b_x]    [expr {$bottom + 0.1}] \
        en   m2 [dict get $g en_x]   [expr {$bottom + 0.1}] \
        en_b m2 [dict get $g en_b_x] [expr {$top - 0.1}] \
        vdd  m1 0 [dict get $g vdd_rail] \
        vss  m1 0 [dict get $g vss_rail]]
    set index 1
    foreach {name layer x y} $ports {
        label_port $name $layer $x $y $index
        incr index
    }

    select top cell
    flatten $cell
    load $cell
    property FIXED_BBOX ""
    write_cell $cell
    return $g
}
