# ------------------------------------------------------------------------------
# transmission_gate.tcl  slices of transmission gates, PMOS over NMOS
# ------------------------------------------------------------------------------

# A slice is centred on x = 0 with the NMOS centred on y = 0, so slices abut
# in a row and share their rails and n-well. a and en_b leave at the top, b
# and en at the bottom, all on metal 2. Both devices are single fingers with
# a on their left column and b on their right one.

# ------------------------------------------------------------------------------
# geometry from the sizes
# ------------------------------------------------------------------------------
proc slice_geometry {nmos_w nmos_l pmos_w pmos_l} {
    set nmos_ring [ring_y $nmos_w n]
    set pmos_ring [ring_y $pmos_w p]
    set pmos_y    [expr {$nmos_ring + $pmos_ring + 0.985}]
    dict create \
        pitch    [expr {2.0 * ([ring_x 1 $pmos_l] + 0.265) + 0.45}] \
        pmos_y   $pmos_y \
        top      [expr {$pmos_y + $pmos_ring + 0.57}] \
        bottom   [expr {-$nmos_ring - 0.515}] \
        vss_rail [expr {-$nmos_ring}] \
        vdd_rail [expr {$pmos_y + $pmos_ring}] \
        well     [expr {$pmos_ring + 0.265}] \
        a_x      [expr {-($pmos_l + 0.29) / 2.0}] \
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
    set pmos_pad [pad_y $pmos_w p]
    set nmos_col [expr {($nmos_l + 0.29) / 2.0}]
    set pmos_col [expr {($pmos_l + 0.29) / 2.0}]

    # The side strips of the rings stop short of the rails, which run along
    # the ring ends: on these short rings 90% left them 0.07 um apart.
    set ring [dict merge $ringed {viagl 70 viagr 70}]
    device ${name}N sky130_fd_pr__nfet_01v8_lvt $x 0 \
        [dict merge $ring [list w $nmos_w l $nmos_l nf 1]]
    device ${name}P sky130_fd_pr__pfet_01v8_lvt $x $pmos_y \
        [dict merge $ring [list w $pmos_w l $pmos_l nf 1]]

    # a: left PMOS column straight up to the top, left NMOS column joined
    set a_y [expr {$nmos_w / 4.0}]
    contact via1 [expr {$x - $pmos_col}] [expr {$pmos_y + $pmos_w / 4.0}]
    contact via1 [expr {$x - $nmos_col}] $a_y
    hwire m2 $a_y [expr {$x - $pmos_col}] [expr {$x - $nmos_col}] 0.26
    vwire m2 [expr {$x - $pmos_col}] $a_y $top 0.2

    # b: right PMOS column down to the right NMOS column and the bottom
    set gap_y [expr {$pmos_y / 2.0}]
    set b_y   [expr {$pmos_y - $pmos_w / 4.0}]
    contact via1 [expr {$x + $pmos_col}] $b_y
    contact via1 [expr {$x + $nmos_col}] [expr {-$nmos_w / 4.0}]
    route m2 0.2 [expr {$x + $pmos_col}] $b_y [expr {$x + $pmos_col}] $gap_y \
        [expr {$x + $nmos_col}] $gap_y [expr {$x + $nmos_col}] $bottom

    # en_b on the upper PMOS gate contact, en on the lower NMOS one; the
    # other contacts are widened for the metal 1 area rule
    set pmos_inner [expr {[ring_x 1 $pmos_l] - 0.39}]
    foreach y [list [expr {$pmos_y + $pmos_pad}] [expr {$pmos_y - $pmos_pad}]] {
        hwire m1 $y [expr {$x - $pmos_inner}] [expr {$x + $pmos_inner}] 0.23
    }
    set en_b_x [expr {$x + [dict get $g en_b_x]}]
    contact via1 $en_b_x [expr {$pmos_y + $pmos_pad}]
    vwire m2 $en_b_x [expr {$pmos_y + $pmos_pad}] $top 0.2

    set en_x  [expr {$x + [dict get $g en_x]}]
    set inner [expr {[ring_x 1 $nmos_l] - 0.39}]
    hwire m1 -$nmos_pad [expr {$en_x - 0.12}] [expr {$x + 0.145}] 0.23
    hwire m1 $nmos_pad [expr {$x - $inner}] [expr {$x + $inner}] 0.23
    contact via1 $en_x -$nmos_pad
    vwire m2 $en_x $bottom -$nmos_pad 0.2
}

# ------------------------------------------------------------------------------
# a whole cell
# ------------------------------------------------------------------------------
proc transmission_gate {cell nmos_w nmos_l pmos_w pmos_l} {
    set g      [slice_geometry $nmos_w $nmos_l $pmos_w $pmos_l]
    set pitch  [dict get $g pitch]
    set pmos_y [dict get $g pmos_y]
    set well   [dict get $g well]
    set top    [dict get $g top]
    set bottom [dict get $g bottom]
    load ${cell}_tree -silent
    box values 0 0 0 0

    transmission_gate_slice X 0 $nmos_w $nmos_l $pmos_w $pmos_l

    # rails and n-well
    set left  [expr {-$pitch / 2.0}]
    set right [expr {$pitch / 2.0}]
    hwire m1 [dict get $g vss_rail] $left $right 0.23
    hwire m1 [dict get $g vdd_rail] $left $right 0.23
    rect nwell $left [expr {$pmos_y - $well}] $right [expr {$pmos_y + $well}]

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
