# ------------------------------------------------------------------------------
# chargeamp.tcl  layout of the charge-amplifier core
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] transmission_gate.tcl]

# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------
# Every switch is a tgate_sample, each device a single finger, W and L in um
set sample_nmos_w  2
set sample_nmos_l  0.15
set sample_pmos_w  3
set sample_pmos_l  0.35

# MIM units: Cf of 80 fF, and 250 fF for the 2C tap and the banks. The top
# plate is contacted along a central strip of about 0.5 um (ccov, percent of
# the width) and reached from outside the unit: the extraction counts metal 4
# and 5 over the MIM layer as coupling to the bottom plate, 11.4 fF on a
# fully covered 250 fF unit.
set cf_w           6.15
set cf_ccov        9
set unit_w         11
set unit_ccov      5

# ------------------------------------------------------------------------------
# switch cells
# ------------------------------------------------------------------------------
set out_dir [output_dir]
set sample [transmission_gate tgate_sample $sample_nmos_w $sample_nmos_l $sample_pmos_w $sample_pmos_l]

file delete [file join $out_dir chargeamp.mag]
cellname create chargeamp
load chargeamp
addpath $out_dir
box values 0 0 0 0

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------
# The OTA keeps its own coordinates: mirror axis x = 0, input pair on y = 0.
getcell ota_fc child 0 0 parent 0 0
identify Xota
set ota_box    [box values]
set ota_bottom [expr {[lindex $ota_box 1] * 0.005}]

# Port spots of the OTA, read from its layout, labelled again in this cell.
proc ota_ports {file} {
    set spots [dict create]
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] ne "rlabel"} {
            continue
        }
        set layer [dict get {metal1 m1 metal2 m2 metal3 m3} [lindex $line 1]]
        set x [expr {([lindex $line 2] + [lindex $line 4]) * 0.0025}]
        set y [expr {([lindex $line 3] + [lindex $line 5]) * 0.0025}]
        dict set spots [lindex $line 7] [list $layer $x $y]
    }
    close $channel
    return $spots
}
set ota_spot [ota_ports [file join $out_dir ota_fc.mag]]

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# The capacitor array is centred under the OTA: the m side (cap, outm, sumn)
# on the left, the p side on the right. Each half has four active columns,
# from the axis outwards c3 (Cf), c2, c1 (2C tap) and c0, and a dummy column
# d, so the column centres lie on odd multiples of half the pitch. Above the
# array the switches of row r1 and the reset gates, below it those of row r2,
# each region between its horizontal tracks on metal 3.
set half_unit  [expr {$unit_w / 2.0}]
set half_cf    [expr {$cf_w / 2.0}]
set pitch_x    [expr {$unit_w + 3.0}]
set pitch_y    [expr {$unit_w + 2.0}]
set cf_step    [expr {$cf_w + 1.6}]
set slice      [dict get $sample pitch]

foreach name {c3 c2 c1 c0 d} index {0 1 2 3 4} {
    set column($name) [expr {($index + 0.5) * $pitch_x}]
}

# Tracks of the upper region from the top, the slices at the bar, a pair of
# nets for a track split at the axis (left right), nothing at a dash. The
# lower region mirrors them about the array centre. Each summing node stays
# on its own half between two vss shields, and the outputs sit either side
# of vcm: summing-node tracks along the outputs and a clock line gave the
# extracted channel an offset of 20 mV. Every track that crosses the axis
# runs as far on both sides.
set track_pitch 0.7
# The MIM layer keeps 1.34 um from any metal 3 of another net.
set track_top   [expr {$ota_bottom - 1.5}]
set upper_tracks {
    shield_a outm vcm outp shield_b {sumn sump} shield_c
    ca_rst_b smp_bef_a_b smp_bef_a_bot_b smp_bef_b_b smp_bef_b_bot_b dump_a_b dump_b_b
    |
    ca_rst smp_bef_a smp_bef_a_bot smp_bef_b smp_bef_b_bot dump_a dump_b
}
set lower_tracks {
    shield_a {outm outp} vcm - shield_b {sumn sump} shield_c
    - smp_aft_a_b smp_aft_a_bot_b smp_aft_b_b smp_aft_b_bot_b dump_a_b dump_b_b
    |
    - smp_aft_a smp_aft_a_bot smp_aft_b smp_aft_b_bot dump_a dump_b
}

set mid 0
proc region_y {dir y} {
    global mid
    return [expr {$mid + $dir * ($y - $mid)}]
}

set y $track_top
set slots {}
foreach upper $upper_tracks lower $lower_tracks {
    if {$upper eq "|"} {
        set slice_top    [expr {$y + $track_pitch - 0.5}]
        set slice_y      [expr {$slice_top - [dict get $sample top]}]
        set slice_bottom [expr {$slice_y + [dict get $sample bottom]}]
        set y [expr {$slice_bottom - 0.5}]
        continue
    }
    lappend slots [list $y $upper $lower]
    set y [expr {$y - $track_pitch}]
}
set land_y [expr {$y + $track_pitch - 0.9}]

set row_t   [expr {$land_y - 1.6 - $half_unit - 1.66}]
set row_r1  [expr {$row_t - $pitch_y}]
set row_r2  [expr {$row_r1 - $pitch_y}]
set row_b   [expr {$row_r2 - $pitch_y}]
set mid     [expr {($row_r1 + $row_r2) / 2.0}]

# y of each net's track in each region, and the x of everything tied to it
foreach slot $slots {
    lassign $slot y upper lower
    foreach dir {1 -1} nets [list $upper $lower] {
        foreach net $nets {
            if {$net ne "-"} {
                set track_y($dir,$net) [region_y $dir $y]
                set track_x($dir,$net) {}
            }
        }
    }
}

# A via from metal 2 (or from metal 4 above) onto the track of net, noted so
# that the track is drawn as far as its last via.
proc to_track {dir net x {from m2}} {
    global track_y track_x
    set y $track_y($dir,$net)
    if {$from eq "m2"} {
        contact via2 $x $y
    } else {
        contact via3 $x $y
    }
    lappend track_x($dir,$net) $x
    return $y
}

# Supplies, vcm and the dump phases, which both regions share, run down both
# outer edges on metal 4. The control tracks reach both edges and are
# labelled at the left one.
set edge_lines {}
foreach side {-1 1} {
    foreach {net x} {vss 72.0 vdd 73.6 vcm 75.2 dump_a 76.8 dump_a_b 78.4 dump_b 80.0 dump_b_b 81.6} {
        lappend edge_lines $side $net $x
    }
}
set track_left -82.2

# ------------------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------------------
# A unit centred on x y with its bottom-plate strip on the given side. The
# generator puts the strip on the right, 1.16 um beyond the MIM layer, and its
# origin 0.73 um off the centre.
proc unit {name x y w side} {
    global unit_w unit_ccov cf_ccov
    set parameters [list w $w l $w ccov [expr {$w == $unit_w ? $unit_ccov : $cf_ccov}]]
    switch $side {
        right  {device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y $parameters 0}
        left   {device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 0.73}] $y $parameters h}
        bottom {device $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$y - 0.73}] $parameters 90}
        top    {device $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$y + 0.73}] $parameters 270}
    }
}

# centre of the strip, measured from the unit centre
proc strip_offset {w} {
    return [expr {$w / 2.0 + 1.4}]
}

# A dummy: its top plate joined to its strip from the centre, so that both
# plates are one net.
proc dummy {name x y w side} {
    unit $name $x $y $w $side
    set to [expr {$w / 2.0 + 1.43}]
    switch $side {
        right  {hwire m4 $y $x [expr {$x + $to}] 0.6}
        left   {hwire m4 $y $x [expr {$x - $to}] 0.6}
        top    {vwire m4 $x $y [expr {$y + $to}] 0.6}
        bottom {vwire m4 $x $y [expr {$y - $to}] 0.6}
    }
}

# ------------------------------------------------------------------------------
# capacitor array
# ------------------------------------------------------------------------------
# Each half in rows r1 and r2:
#   c0  bank a before (r1), bank b after (r2)
#   c1  2C tap, both units
#   c2  bank b before (r1), bank a after (r2)
#   c3  Cf between two dummies of its own size
# so the 2C tap and each bank have their centroid on the array centre. A
# before unit dumps into the summing node of the other side, so the m side
# holds the before units of the p side and the other way round: each summing
# node then stays on its own half, and the outputs cross instead.
# Active strips face outwards, into the channel beside their column, and
# dummies put theirs where no route passes.
foreach side {-1 1} tag {m p} other {p m} {
    set strip_side [expr {$side < 0 ? "left" : "right"}]
    foreach name {c0 c1 c2} r1 [list ab${other} C2${tag}a bb${other}] r2 [list ba${tag} C2${tag}b aa${tag}] {
        set x [expr {$side * $column($name)}]
        unit XC$r1 $x $row_r1 $unit_w $strip_side
        unit XC$r2 $x $row_r2 $unit_w $strip_side
    }
    set x [expr {$side * $column(c3)}]
    unit XCf$tag $x $mid $cf_w $strip_side
    dummy XDCf${tag}t $x [expr {$mid + $cf_step}] $cf_w top
    dummy XDCf${tag}b $x [expr {$mid - $cf_step}] $cf_w bottom

    foreach name {c3 c2 c1 c0 d} {
        set x [expr {$side * $column($name)}]
        dummy XDT$tag$name $x $row_t $unit_w top
        dummy XDB$tag$name $x $row_b $unit_w bottom
    }
    set x [expr {$side * $column(d)}]
    dummy XDD${tag}1 $x $row_r1 $unit_w $strip_side
    dummy XDD${tag}2 $x $row_r2 $unit_w $strip_side
}

# Dummies joined on metal 3 into one ring, tied to vss at both edges
set gap_x [expr {$pitch_x - $unit_w - 0.4}]
for {set index 0} {$index < 9} {incr index} {
    set x [expr {($index - 4) * $pitch_x}]
    foreach y [list $row_t $row_b] {
        rect m3 [expr {$x - $gap_x / 2.0 - 0.1}] [expr {$y - 1.0}] [expr {$x + $gap_x / 2.0 + 0.1}] [expr {$y + 1.0}]
    }
}
foreach side {-1 1} {
    set x [expr {$side * $column(d)}]
    foreach {from to} [list $row_t $row_r1 $row_r1 $row_r2 $row_r2 $row_b] {
        vwire m3 $x $from $to 2.0
    }
    set x [expr {$side * $column(c3)}]
    vwire m3 $x [expr {$mid + $cf_step}] $row_t 2.0
    vwire m3 $x [expr {$mid - $cf_step}] $row_b 2.0
    foreach y [list $row_r1 $row_r2] {
        hwire m3 $y [expr {$side * ($column(d) + $half_unit)}] [expr {$side * 72.0}] 2.0
        contact via3 [expr {$side * 72.0}] $y
    }
}

# Plates of the two 2C units of a side joined across the rows: bottom on
# metal 3 off the centre, top from the end of one contact strip to the other.
foreach side {-1 1} {
    set x [expr {$side * $column(c1)}]
    vwire m3 [expr {$x - 3.0}] $row_r1 $row_r2 2.0
    vwire m4 $x [expr {$row_r1 - $half_unit + 0.5}] [expr {$row_r2 + $half_unit - 0.5}] 0.5
}

# The top plate of a unit at x y, taken out of the unit on metal 4 at the end
# of its contact strip that faces dir, onto a via to metal 5 in the row gap.
proc top_pad {x y half dir gap} {
    set pad_y [expr {$y + $dir * ($half + $gap / 2.0 + 0.2)}]
    vwire m4 $x [expr {$y + $dir * ($half - 0.5)}] $pad_y 0.5
    contact via4 $x $pad_y
    return $pad_y
}

# ------------------------------------------------------------------------------
# switch regions
# ------------------------------------------------------------------------------
# Four slices above (r1) or below (r2) each bank column, from the strip side
# inwards: p2 to vcm, p2 to the summing node, p1 to the output, p1 to vcm.
# p2 is the bottom plate and arrives on the strip; p1 is the top plate and
# arrives on metal 5 straight over the dummy row.
proc slice_orient {side dir} {
    return [dict get {-1,1 0 1,1 h -1,-1 v 1,-1 180} $side,$dir]
}

proc place_slice {name cell x side dir} {
    global slice_y
    getcell $cell [slice_orient $side $dir] child 0 0 parent [snap_um $x]um [snap_um [region_y $dir $slice_y]]um
    identify $name
}

# A pin of the slice at x, local offset dx on its edge at local y, run to its
# track on metal 2.
proc pin_to_track {x side dir dx edge net} {
    global slice_y track_y
    set px [expr {$x - $side * $dx}]
    set py [region_y $dir [expr {$slice_y + $edge}]]
    vwire m2 $px $py $track_y($dir,$net) 0.2
    to_track $dir $net $px
}

set nets_of {
    0 {vcm  smp_bot}
    1 {sum  dump}
    2 {out  smp}
    3 {vcm  dump}
}

foreach dir {1 -1} {
    set land  [region_y $dir $land_y]
    set row   [expr {$dir > 0 ? $row_r1 : $row_r2}]
    set dummy_row [expr {$dir > 0 ? $row_t : $row_b}]
    set phase [expr {$dir > 0 ? "bef" : "aft"}]
    foreach side {-1 1} {
        set sum [expr {$side < 0 ? "sumn" : "sump"}]
        set out [expr {($dir * $side < 0) ? "outp" : "outm"}]
        foreach name {c0 c2} {
            set xc [expr {$side * $column($name)}]
            set bank [dict get {1,c0 a 1,c2 b -1,c0 b -1,c2 a} $dir,$name]
            set b_x {}
            for {set k 0} {$k < 4} {incr k} {
                set x [expr {$xc + $side * (1.5 - $k) * $slice}]
                place_slice XS$dir$side$name$k tgate_sample $x $side $dir
                lassign [dict get $nets_of $k] a_net en_net
                switch $a_net {
                    sum {set a_net $sum}
                    out {set a_net $out}
                }
                switch $en_net {
                    smp     {set en_net smp_${phase}_$bank}
                    smp_bot {set en_net smp_${phase}_${bank}_bot}
                    dump    {set en_net dump_$bank}
                }
                set top    [dict get $sample top]
                set bottom [dict get $sample bottom]
                pin_to_track $x $side $dir [dict get $sample a_x] $top $a_net
                pin_to_track $x $side $dir [dict get $sample en_b_x] $top ${en_net}_b
                pin_to_track $x $side $dir [dict get $sample en_x] $bottom $en_net

                # b down to the landing line
                set bx [expr {$x - $side * [dict get $sample b_x]}]
                vwire m2 $bx [region_y $dir [expr {$slice_y + $bottom}]] $land 0.2
                contact via2 $bx $land
                lappend b_x $bx
            }

            # p2: the strip comes up its channel to a stub over the first two b
            set strip_x [expr {$xc + $side * [strip_offset $unit_w]}]
            hwire m3 $land $strip_x [lindex $b_x 1]
            contact via3 $strip_x $land
            vwire m4 $strip_x $row $land 0.48

            # p1: a stub over the last two b, up to metal 5 and down to the
            # contact strip over the dummy row
            set plate_x [expr {$xc - $side * 3.6}]
            hwire m3 $land [lindex $b_x 2] [lindex $b_x 3]
            stack $plate_x $land m3 m4
            contact via4 $plate_x $land
            set pad_y [top_pad $xc $row $half_unit $dir [expr {$pitch_y - $unit_w - 0.4}]]
            route m5 1.6 $plate_x $land $plate_x $dummy_row $xc $dummy_row $xc $pad_y
        }

        # 2C tap: top plate on metal 5 to the side's summing node, strip to
        # the side's output
        set xc [expr {$side * $column(c1)}]
        set plate_x [expr {$xc - $side * 3.6}]
        set pad_y [top_pad $xc $row $half_unit $dir [expr {$pitch_y - $unit_w - 0.4}]]
        route m5 1.6 $plate_x $land $plate_x $dummy_row $xc $dummy_row $xc $pad_y
        contact via4 $plate_x $land
        vwire m4 $plate_x $land $track_y($dir,$sum) 0.4
        to_track $dir $sum $plate_x m4
        set own [expr {$side < 0 ? "outm" : "outp"}]
        set strip_x [expr {$xc + $side * [strip_offset $unit_w]}]
        vwire m4 $strip_x $row $track_y($dir,$own) 0.48
        to_track $dir $own $strip_x m4
    }
}

# ------------------------------------------------------------------------------
# reset gates, Cf and the inputs
# ------------------------------------------------------------------------------
# The input leaves the pair on metal 4 where its bus ends: inp to the left
# above the row, inm to the right below it. Each first runs to y = 0, so the
# two routes are images under a turn of 180 degrees inside the pair and
# mirror images outside it. The route then goes out to the side of the OTA
# before it turns down, because a down leg near the first one shields part of
# its fringe field: at 1.9 um the two legs left cap 0.18 fF above cam to vss
# in the extracted core. Above the OTA's CMFB capacitors it turns in and
# crosses them on metal 5 over the centre of Cs, then goes on down to the
# reset gate and Cf. Keep the leg away from the cmfb track and the Cc strips,
# because cmfb floats between refreshes: a leg on metal 4 between Cs and Cc
# took 1.66 fF to cmfb.
set input_end  8.6
set input_out  20.0
set input_over 7.2
set input_down 10.5
set input_jog  -27.5
set input_via  [expr {$ota_bottom - 1.0}]
set land [region_y 1 $land_y]
foreach side {-1 1} tag {m p} input {inp inm} {
    lassign [dict get $ota_spot $input] layer port_x port_y
    set x  [expr {$side * $input_end}]
    set xo [expr {$side * $input_over}]
    set xd [expr {$side * $input_down}]
    set xc [expr {$side * $column(c3)}]
    stack $x $port_y m2 m4
    route m4 0.4 $x $port_y $x 0 [expr {$side * $input_out}] 0 \
        [expr {$side * $input_out}] $input_jog $xo $input_jog
    contact via4 $xo $input_jog
    route m5 1.6 $xo $input_jog $xo $input_via
    contact via4 $xo $input_via
    route m4 0.4 $xo $input_via $xd $input_via $xd $land $xc $land

    # reset gate over the Cf column
    set x [expr {$side * ($column(c3) + 0.5 * $slice)}]
    place_slice XR$tag tgate_sample $x $side 1
    set own [expr {$side < 0 ? "outm" : "outp"}]
    pin_to_track $x $side 1 [dict get $sample a_x] [dict get $sample top] $own
    pin_to_track $x $side 1 [dict get $sample en_b_x] [dict get $sample top] ca_rst_b
    pin_to_track $x $side 1 [dict get $sample en_x] [dict get $sample bottom] ca_rst
    set bx [expr {$x - $side * [dict get $sample b_x]}]
    vwire m2 $bx [expr {$slice_y + [dict get $sample bottom]}] $land 0.2
    stack $bx $land m2 m4

    # Cf: top plate from the landing on metal 5, strip round the small
    # dummy into the channel and up to the output track
    contact via4 $xc $land
    set pad_y [top_pad $xc $mid $half_cf 1 [expr {$cf_step - $cf_w - 0.4}]]
    route m5 1.6 $xc $pad_y $xc $land
    set cf_strip [expr {$xc + $side * [strip_offset $cf_w]}]
    set channel  [expr {$xc + $side * [strip_offset $unit_w]}]
    set jog_y    [expr {$row_t - $half_unit - 0.8}]
    route m4 0.48 $cf_strip $mid $cf_strip $jog_y $channel $jog_y $channel $track_y(1,$own)
    to_track 1 $own $channel m4
}

# ------------------------------------------------------------------------------
# OTA outputs and vcm, edge lines, tracks
# ------------------------------------------------------------------------------
# The outputs come down on metal 4, over the tracks above their own.
foreach port {outm outp} {
    lassign [dict get $ota_spot $port] layer x y
    contact via3 $x $y
    vwire m4 $x $y $track_y(1,$port) 0.4
    to_track 1 $port $x m4
}
lassign [dict get $ota_spot vcm] layer x y
contact via3 $x $y
vwire m4 $x $y $track_y(1,vcm) 0.4
to_track 1 vcm $x m4

# The supply lines are drawn with the supplies, and the vss shields tied to
# them here.
foreach {side net x} $edge_lines {
    set x [expr {$side * $x}]
    if {![info exists track_y(1,$net)]} {
        continue
    }
    vwire m4 $x $track_y(1,$net) $track_y(-1,$net) 0.8
    foreach dir {1 -1} {
        to_track $dir $net $x m4
    }
}
foreach dir {1 -1} {
    foreach side {-1 1} {
        foreach name {shield_a shield_b shield_c} {
            to_track $dir $name [expr {$side * 72.0}] m4
        }
    }
}
foreach key [array names track_y] {
    lassign [split $key ,] dir net
    if {[string match smp_* $net] || [string match dump_* $net] || [string match ca_rst* $net]} {
        lappend track_x($key) $track_left [expr {-$track_left}]
    }
    if {$track_x($key) eq {}} {
        error "track $key has nothing on it"
    }
    set xs [lsort -real $track_x($key)]
    hwire m3 $track_y($key) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
# Slice rails across the whole width, out to the edge lines, and the OTA's
# rails reached from its sink rings (vss) and its vdd straps.
set vss_rail [dict get $sample vss_rail]
set vdd_rail [dict get $sample vdd_rail]
set vss_ys   {}
set vdd_ys   {}
foreach dir {1 -1} {
    set y [region_y $dir [expr {$slice_y + $vss_rail}]]
    hwire m1 $y -72.0 72.0 0.23
    lappend vss_ys $y
    set y [region_y $dir [expr {$slice_y + $vdd_rail}]]
    hwire m1 $y -73.6 73.6 0.23
    lappend vdd_ys $y
}
foreach side {-1 1} {
    hwire m1 -8.0 [expr {$side * 22.26}] [expr {$side * 72.0}] 0.4
    hwire m3 -24.0 [expr {$side * 23.225}] [expr {$side * 73.6}] 0.5
    set x [expr {$side * 72.0}]
    set bottom [lindex [lsort -real [concat $vss_ys $track_y(-1,shield_a)]] 0]
    vwire m4 $x -8.0 $bottom 0.8
    foreach y [concat -8.0 $vss_ys] {
        stack $x $y m1 m4
    }
    set x [expr {$side * 73.6}]
    vwire m4 $x -24.0 [lindex $vdd_ys 1] 0.8
    contact via3 $x -24.0
    foreach y $vdd_ys {
        stack $x $y m1 m4
    }
}

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
# Order of the chargeamp subcircuit. Control tracks are labelled at their
# left end, the OTA's own ports where the OTA has them.
set ports {
    cap cam outp outm sump sumn cmfb vcm ca_rst ca_rst_b
    smp_bef_a smp_bef_a_b smp_bef_b smp_bef_b_b smp_aft_a smp_aft_a_b smp_aft_b smp_aft_b_b
    smp_bef_a_bot smp_bef_a_bot_b smp_bef_b_bot smp_bef_b_bot_b
    smp_aft_a_bot smp_aft_a_bot_b smp_aft_b_bot smp_aft_b_bot_b
    dump_a dump_a_b dump_b dump_b_b cmfb_rfsh cmfb_rfsh_b nbias pbias ncas pcas vdd vss
}
set index 1
foreach name $ports {
    if {$name eq "cap" || $name eq "cam"} {
        set side [expr {$name eq "cap" ? -1 : 1}]
        label_port $name m4 [expr {$side * $input_out}] -10.0 $index
    } elseif {$name in {outp outm cmfb cmfb_rfsh cmfb_rfsh_b nbias pbias ncas pcas}} {
        lassign [dict get $ota_spot $name] layer x y
        label_port $name $layer $x $y $index
    } elseif {$name in {vdd vss vcm}} {
        foreach {side line x} $edge_lines {
            if {$line eq $name} {
                break
            }
        }
        label_port $name m4 [expr {$side * $x}] $mid $index
    } elseif {$name in {sump sumn}} {
        label_port $name m3 [lindex [lsort -real $track_x(1,$name)] 0] $track_y(1,$name) $index
    } else {
        set dir [expr {[info exists track_y(1,$name)] ? 1 : -1}]
        label_port $name m3 [expr {$track_left + 0.2}] $track_y($dir,$name) $index
    }
    incr index
}

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
select top cell
set bbox [box values]
puts "chargeamp size: [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}] um"
write_cell chargeamp
quit -noprompt
