# ------------------------------------------------------------------------------
# run_tests.tcl  unit tests of the measurement scripts
# ------------------------------------------------------------------------------
# Usage: tclsh tests/run_tests.tcl. Ends with "N passed, N failed" and exits
# non-zero on any failure. Cases listed in known_misses are printed but do not
# count as failures.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts post_front.tcl]
source [file join $root scripts post_loop.tcl]
source [file join $root scripts post_cm_channel.tcl]

set passed 0
set failed 0
set known_misses {}

proc check {name script expected {tolerance 1e-9}} {
    global passed failed known_misses
    if {[catch {uplevel 1 $script} result]} {
        set ok 0
        set result "error: $result"
    } elseif {[string is double -strict $expected]} {
        set ok [expr {[string is double -strict $result] && abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    if {$ok} {
        incr passed
    } elseif {$name in $known_misses} {
        puts "known miss: $name: got $result, expected $expected"
    } else {
        incr failed
        puts "FAIL $name: got $result, expected $expected"
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} result] && [string match $pattern $result]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: expected an error matching '$pattern', got '$result'"
    }
}

proc scratch {name} {
    global scratch_dir
    if {![info exists scratch_dir]} {
        set scratch_dir [file join [pwd] build tests]
        file mkdir $scratch_dir
    }
    return [file join $scratch_dir $name]
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

foreach test [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $test
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
