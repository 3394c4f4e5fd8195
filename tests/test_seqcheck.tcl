# ------------------------------------------------------------------------------
# test_seqcheck.tcl  break-before-make figure of the seqcheck deck
# ------------------------------------------------------------------------------

# The deck runs in ngspice with its includes replaced by stubs.spice, whose
# driver gates switch at the times given in ns after each end of feedback.
set seqcheck_stubs [file join $cases seqcheck stubs.spice]

proc seqcheck_gap {name edges {stubs ""}} {
    global root seqcheck_stubs
    if {$stubs eq ""} {
        set stubs $seqcheck_stubs
    }

    set deck [measure::read_text [file join $root benches seqcheck.sp] deck]
    set lines {}
    foreach line [split $deck "\n"] {
        if {[string match ".include*" $line]} {
            if {[string match "*sense_element.spice" $line]} {
                lappend lines [string map [list {$ROOT} $root] $line]
            }
            continue
        }
        lappend lines $line
        if {[llength $lines] == 1} {
            lappend lines ".param vdd = 1.8"
            dict for {key value} $edges {
                lappend lines ".param $key = $value"
            }
            lappend lines ".include $stubs"
        }
    }

    set folder [scratch seqcheck_$name]
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    if {$status} {
        if {![regexp -line {^seqcheck: (.*)$} $output -> reason]} {
            set reason [lindex [split $output "\n"] end]
        }
        error "seqcheck deck failed: $reason"
    }
    if {![regexp -line {^gap_fb_short_ns = (\S+)$} $output -> gap]} {
        error "seqcheck deck printed no gap"
    }
    return $gap
}

proc seqcheck_edges {up_0 dn_0 short_n_0 short_p_0 up_1 dn_1 short_n_1 short_p_1} {
    return [dict create up_0 $up_0 dn_0 $dn_0 short_n_0 $short_n_0 short_p_0 $short_p_0 \
        up_1 $up_1 dn_1 $dn_1 short_n_1 $short_n_1 short_p_1 $short_p_1]
}

# ------------------------------------------------------------------------------
# known gaps
# ------------------------------------------------------------------------------
# Period 0 ends on its pull-up and starts on its short PMOS, period 1 ends on
# its pull-down and starts on its short NMOS.
check seqcheck_gap_period_0 {
    seqcheck_gap period_0 [seqcheck_edges 0.2 0.1 0.6 0.55 0.25 0.3 0.7 0.75]
} 0.35 1e-3
check seqcheck_gap_period_1 {
    seqcheck_gap period_1 [seqcheck_edges 0.25 0.3 0.7 0.75 0.2 0.1 0.6 0.55]
} 0.35 1e-3
check seqcheck_gap_wide {
    seqcheck_gap wide [seqcheck_edges 0.2 0.1 1.0 1.1 0.3 0.2 1.4 1.2]
} 0.8 1e-3

# a short that starts while a driver is still on reads negative
check seqcheck_gap_overlap {
    seqcheck_gap overlap [seqcheck_edges 0.4 0.1 0.3 0.2 0.2 0.1 0.6 0.55]
} -0.2 1e-3

# ------------------------------------------------------------------------------
# missing edges and nodes
# ------------------------------------------------------------------------------
check_error seqcheck_short_missing {
    seqcheck_gap short_missing [seqcheck_edges 0.2 0.1 0.6 0.55 0.2 0.1 5000 0.55]
} "*period 1 is missing*"

proc seqcheck_stubs_without {name source} {
    global seqcheck_stubs
    set kept {}
    foreach line [split [measure::read_text $seqcheck_stubs stubs] "\n"] {
        if {![string match "$source *" $line]} {
            lappend kept $line
        }
    }
    set path [scratch stubs_$name.spice]
    set channel [open $path w]
    puts $channel [join $kept "\n"]
    close $channel
    return $path
}

check_error seqcheck_gate_missing {
    seqcheck_gap gate_missing [seqcheck_edges 0.2 0.1 0.6 0.55 0.2 0.1 0.6 0.55] \
        [seqcheck_stubs_without gate_missing vup_p_b]
} "*period 1 is missing*"
