# ------------------------------------------------------------------------------
# helpers.tcl  drawing procs shared by the layout scripts
# ------------------------------------------------------------------------------

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    set left   [snap_um [expr {min($x1, $x2)}]]
    set right  [snap_um [expr {max($x1, $x2)}]]
    set bottom [snap_um [expr {min($y1, $y2)}]]
    set top    [snap_um [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A wire through the points x1 y1 x2 y2 ..., each segment horizontal or
# vertical and squared off half its width beyond its ends, so that corners
# and vias at the ends are covered.
proc route {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# One kit contact of minimum size centred on x y, with the kit's enclosures.
proc contact {kind x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind] / 2.0}]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        contact [lindex $vias $level] $x $y
        # a metal 3 landing of its own passed through meets the area rule
        if {[lindex $levels $level] eq "m3" && $level > [lsearch $levels $from]} {
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# A kit device drawn once into its own cell and placed with its origin on x y.
proc device {name kind x y parameters {orient 0}} {
    global drawn_cells
    set parameters [dict merge [sky130::${kind}_defaults] $parameters]
    set cell ${kind}_[magic::get_gencell_hash $parameters]
    if {![info exists drawn_cells($cell)]} {
        set drawn_cells($cell) 1
        cellname create $cell
        pushstack $cell
        sky130::${kind}_draw $parameters
        property library sky130
        property gencell $kind
        property parameters $parameters
        popstack
    }
    getcell $cell $orient child 0 0 parent [snap_um $x]um [snap_um $y]um
    identify $name
}

# Geometry of the kit's MOS generator: contact columns 0.29 wide between
# fingers, gate contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion, the
# guard ring centre line 0.425 beyond the end columns and 0.51 beyond the gate
# contacts.
proc diffusion_width {nf l} {
    return [expr {$nf * $l + ($nf + 1) * 0.29}]
}

proc column {x nf l i} {
    return [snap_um [expr {$x - [diffusion_width $nf $l] / 2.0 + 0.145 + $i * ($l + 0.29)}]]
}

proc finger {x nf l i} {
    return [snap_um [expr {[column $x $nf $l $i] + ($l + 0.29) / 2.0}]]
}

proc pad_y {w type} {
    return [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
}

proc ring_x {nf l} {
    return [expr {[diffusion_width $nf $l] / 2.0 + 0.425}]
}

proc ring_y {w type} {
    return [expr {[pad_y $w $type] + 0.51}]
}

# The n-well of a PMOS ring ends 0.265 beyond the ring's centre line.
set well_edge 0.265

proc label_port {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

proc output_dir {} {
    global env
    set dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $dir
    return [file normalize $dir]
}

# The edit cell saved as NAME.mag and written as NAME.gds in the output
# folder. Magic names the top cell after the file, so it writes from there.
proc write_cell {name} {
    set here [pwd]
    cd [output_dir]
    save $name
    gds write $name
    cd $here
}

# Rings of the larger devices carry metal 1 on every side, so they can be tied
# to the rails by short straps. Full-length strips collide at the corners, so
# each covers 90% of its side.
set ringed {guard 1 viagl 90 viagr 90 viagt 90 viagb 90}
