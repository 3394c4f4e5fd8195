# ------------------------------------------------------------------------------
# plot.tcl  small PNG plots through gnuplot
# ------------------------------------------------------------------------------
# Ranges are {low high}, marks {x|y value label} dashed lines, and above the
# series of an analog panel over the bits. Every procedure raises an error on
# an empty or garbled input and when gnuplot fails or leaves no picture.

namespace eval plot {
    variable width  640
    variable height 400
    variable font   "sans,10"
    variable colors {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910}
}

# ------------------------------------------------------------------------------
# series and bins
# ------------------------------------------------------------------------------

# label, xs, ys, options: one curve; options axis 1|2, style lines|steps|points|impulses|boxes, color #rrggbb, dash 1-5
proc plot::series {label xs ys {options {}}} {
    if {[llength $xs] == 0 || [llength $xs] != [llength $ys]} {
        error "plot: series '$label' has [llength $xs] x and [llength $ys] y values"
    }
    foreach value [concat $xs $ys] {
        plot::number $value "series '$label'"
    }
    set series [dict create label $label xs $xs ys $ys axis 1 style lines color "" dash 1]
    dict for {key value} $options {
        if {$key ni {axis style color dash}} {
            error "plot: unknown series option '$key'"
        }
        dict set series $key $value
    }
    if {[dict get $series axis] ni {1 2}} {
        error "plot: series '$label' has axis [dict get $series axis], not 1 or 2"
    }
    if {[dict get $series style] ni {lines steps points impulses boxes}} {
        error "plot: series '$label' has the unknown style [dict get $series style]"
    }
    return $series
}

# value, width: index of the bin [index, index + 1) * width that holds value, an edge value going up
proc plot::bin_index {value width} {
    plot::number $value "bin value"
    if {![string is double -strict $width] || $width <= 0} {
        error "plot: bin width '$width' is not a positive number"
    }
    # the margin keeps an edge value such as 0.3 in steps of 0.1 in its bin
    return [expr {entier(floor($value / double($width) + 1e-9))}]
}

# values, width, first, last: {left count} of each bin from index first to last (default: all values' bins)
proc plot::bins {values width {first ""} {last ""}} {
    if {[llength $values] == 0} {
        error "plot: no values to bin"
    }
    set indices {}
    foreach value $values {
        lappend indices [plot::bin_index $value $width]
    }
    if {$first eq ""} {
        set first [tcl::mathfunc::min {*}$indices]
    }
    if {$last eq ""} {
        set last [tcl::mathfunc::max {*}$indices]
    }
    set counts [lrepeat [expr {$last - $first + 1}] 0]
    foreach index $indices value $values {
        if {$index < $first || $index > $last} {
            error "plot: value $value lies outside bins $first to $last"
        }
        lset counts [expr {$index - $first}] [expr {[lindex $counts [expr {$index - $first}]] + 1}]
    }
    set result {}
    set index $first
    foreach count $counts {
        lappend result [list [format %.10g [expr {$index * double($width)}]] $count]
        incr index
    }
    return $result
}

# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------

# path, series, options: line plot; options title xlabel ylabel y2label logx xrange yrange y2range marks work
proc plot::line {path series {options {}}} {
    if {[llength $series] == 0} {
        error "plot: no series for $path"
    }
    set lines [plot::frame $path $options]
    if {[lsearch -exact [lmap one $series {dict get $one axis}] 2] >= 0} {
        lappend lines "set ytics nomirror" "set y2tics"
    }
    lappend lines {*}[plot::ranges $options]
    lappend lines {*}[plot::marks $options]
    lappend lines [plot::plot_command $series data]
    plot::render $path $lines [plot::datasets $series data] $options
}

# path, times, bits, end, options: 0/1 steps held to the next time; options as line, plus above and above_ylabel
proc plot::bits {path times bits end {options {}}} {
    if {[llength $bits] == 0 || [llength $bits] != [llength $times]} {
        error "plot: [llength $bits] bits at [llength $times] times"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "plot: bit '$bit' is not 0 or 1"
        }
    }
    plot::number $end "end time"
    if {$end < [lindex $times end]} {
        error "plot: end $end lies before the last bit at [lindex $times end]"
    }
    set stream [plot::series bits [concat $times [list $end]] [concat $bits [list [lindex $bits end]]] \
        {style steps}]
    set above {}
    if {[dict exists $options above]} {
        set above [dict get $options above]
    }
    if {![dict exists $options xrange]} {
        dict set options xrange [list [lindex $times 0] $end]
    }

    set lines [plot::frame $path [dict remove $options xlabel ylabel]]
    lappend lines {*}[plot::ranges [dict remove $options yrange y2range]]
    lappend lines "set lmargin 10" "set rmargin 3"
    if {[llength $above] > 0} {
        lappend lines "set multiplot"
        lappend lines "set size 1,0.66" "set origin 0,0.34" "set bmargin 0.5" "set format x \"\""
        lappend lines "set ylabel [plot::quote [plot::option $options above_ylabel {}]]"
        if {[dict exists $options yrange]} {
            lappend lines "set yrange \[[join [dict get $options yrange] :]\]"
        }
        if {[llength $above] == 1} {
            lappend lines "unset key"
        }
        lappend lines {*}[plot::marks $options]
        lappend lines [plot::plot_command $above above]
        lappend lines "unset title" "unset arrow" "unset label" "set format x \"%g\""
        lappend lines "set size 1,0.34" "set origin 0,0" "set tmargin 0.5" "set bmargin 3.5"
    }
    lappend lines "set xlabel [plot::quote [plot::option $options xlabel {}]]"
    lappend lines "set ylabel [plot::quote [plot::option $options ylabel bit]]"
    lappend lines "set yrange \[-0.25:1.25\]" "set ytics (0, 1)" "unset key"
    if {[llength $above] > 0} {
        # the marks' labels stay in the top panel
        set bottom [lmap mark [plot::option $options marks {}] {lrange $mark 0 1}]
        lappend lines {*}[plot::marks [dict create marks $bottom]]
    } else {
        lappend lines {*}[plot::marks $options]
    }
    lappend lines [plot::plot_command [list $stream] bits]
    if {[llength $above] > 0} {
        lappend lines "unset multiplot"
    }
    plot::render $path $lines [dict merge [plot::datasets $above above] [plot::datasets [list $stream] bits]] $options
}

# path, groups, width, options: {label values} groups side by side in bins of width; options as line
proc plot::histogram {path groups width {options {}}} {
    if {[llength $groups] == 0 || [llength $groups] % 2 != 0} {
        error "plot: groups must be label and values pairs"
    }
    set indices {}
    foreach {label values} $groups {
        if {[llength $values] == 0} {
            error "plot: group '$label' has no values"
        }
        foreach value $values {
            lappend indices [plot::bin_index $value $width]
        }
    }
    set first [tcl::mathfunc::min {*}$indices]
    set last [tcl::mathfunc::max {*}$indices]
    set count [expr {[llength $groups] / 2}]
    set box [expr {double($width) / $count}]

    set series {}
    set position 0
    foreach {label values} $groups {
        set xs {}
        set ys {}
        foreach bin [plot::bins $values $width $first $last] {
            lassign $bin left number
            lappend xs [expr {$left + ($position + 0.5) * $box}]
            lappend ys $number
        }
        lappend series [plot::series $label $xs $ys {style boxes}]
        incr position
    }

    set tallest [tcl::mathfunc::max {*}[lmap one $series {tcl::mathfunc::max {*}[dict get $one ys]}]]
    set step [expr {$tallest <= 10 ? 1 : int(ceil($tallest / 8.0))}]

    set lines [plot::frame $path $options]
    lappend lines "set style fill solid 0.6 border -1" "set boxwidth [expr {0.9 * $box}] absolute"
    lappend lines "set yrange \[0:*\]" "set ytics $step" "set xtics $width" "set mxtics 1"
    if {![dict exists $options xrange]} {
        dict set options xrange [list [expr {($first - 1) * double($width)}] [expr {($last + 2) * double($width)}]]
    }
    lappend lines {*}[plot::ranges [dict remove $options yrange]]
    lappend lines {*}[plot::marks $options]
    lappend lines [plot::plot_command $series data]
    plot::render $path $lines [plot::datasets $series data] $options
}

# ------------------------------------------------------------------------------
# script parts
# ------------------------------------------------------------------------------

# Tcl takes nan and inf as doubles, so the form is checked.
proc plot::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "plot: $what holds '$value', not a number"
    }
    return $value
}

proc plot::option {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

# gnuplot string in double quotes
proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# terminal, output, labels and grid
proc plot::frame {path options} {
    variable width
    variable height
    variable font
    foreach key [dict keys $options] {
        if {$key ni {title xlabel ylabel y2label logx xrange yrange y2range marks work above above_ylabel}} {
            error "plot: unknown option '$key'"
        }
    }
    set lines [list "set terminal pngcairo noenhanced size $width,$height font [plot::quote $font]"]
    lappend lines "set output [plot::quote [file normalize $path]]"
    lappend lines "set grid lc rgb \"#d0d0d0\"" "set key top right"
    foreach key {title xlabel ylabel y2label} {
        if {[dict exists $options $key]} {
            lappend lines "set $key [plot::quote [dict get $options $key]]"
        }
    }
    if {[plot::option $options logx 0]} {
        lappend lines "set logscale x" "set format x \"%.0s%c\""
    }
    return $lines
}

proc plot::ranges {options} {
    set lines {}
    foreach key {xrange yrange y2range} {
        if {[dict exists $options $key]} {
            set range [dict get $options $key]
            if {[llength $range] != 2} {
                error "plot: $key '$range' is not a pair"
            }
            lappend lines "set $key \[[join [lmap end $range {expr {$end eq "*" ? "*" : [plot::number $end $key]}}] :]\]"
        }
    }
    return $lines
}

# dashed lines across the plot at given x or y values
proc plot::marks {options} {
    set lines {}
    foreach mark [plot::option $options marks {}] {
        lassign $mark axis value label
        plot::number $value "mark"
        if {$axis eq "x"} {
            lappend lines "set arrow from $value, graph 0 to $value, graph 1 nohead dt 2 lc rgb \"#606060\""
            if {$label ne ""} {
                lappend lines "set label [plot::quote $label] at $value, graph 0.06 offset 0.5,0 left"
            }
        } elseif {$axis eq "y"} {
            lappend lines "set arrow from graph 0, first $value to graph 1, first $value nohead dt 2 lc rgb \"#606060\""
            if {$label ne ""} {
                lappend lines "set label [plot::quote $label] at graph 0.02, first $value offset 0,0.6 left"
            }
        } else {
            error "plot: mark axis '$axis' is not x or y"
        }
    }
    return $lines
}

proc plot::plot_command {series prefix} {
    variable colors
    set parts {}
    set index 0
    foreach one $series {
        set color [dict get $one color]
        if {$color eq ""} {
            set color [lindex $colors [expr {$index % [llength $colors]}]]
        }
        set file [plot::quote $prefix$index.dat]
        set axes [expr {[dict get $one axis] == 2 ? "x1y2" : "x1y1"}]
        set style [dict get $one style]
        set title [plot::quote [dict get $one label]]
        if {$style eq "boxes"} {
            lappend parts "$file using 1:2 with boxes lc rgb \"$color\" title $title"
        } else {
            lappend parts "$file using 1:2 axes $axes with $style lw 1.5 dt [dict get $one dash] lc rgb \"$color\" title $title"
        }
        incr index
    }
    return "plot [join $parts {, }]"
}

# data files by name, two columns each
proc plot::datasets {series prefix} {
    set files {}
    set index 0
    foreach one $series {
        set rows {}
        foreach x [dict get $one xs] y [dict get $one ys] {
            lappend rows [format "%.9g %.9g" $x $y]
        }
        dict set files $prefix$index.dat "[join $rows \n]\n"
        incr index
    }
    return $files
}

# ------------------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------------------

# path, lines, datasets, options: writes the script and data files into work (build/plots/NAME), runs gnuplot
proc plot::render {path lines datasets options} {
    set name [file rootname [file tail $path]]
    set work [file normalize [plot::option $options work [file join build plots $name]]]
    file mkdir $work [file dirname [file normalize $path]]
    dict for {file text} $datasets {
        set channel [open [file join $work $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    file delete -force $path
    set here [pwd]
    cd $work
    set failed [catch {exec gnuplot $name.gp 2>@1} output]
    cd $here
    if {$failed} {
        file delete -force $path
        error "plot: gnuplot failed on $script: $output"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "plot: gnuplot left no picture at $path"
    }
    return $path
}
