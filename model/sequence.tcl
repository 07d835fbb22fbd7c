# Load-step sequence for the model and the transistors: a seeded run of edges between 10 uA and
# 5 mA with 200 ns ramps, mixing single steps with dwells of 2 to 40 us and trains at 1 us period.
# Run as: tclsh model/sequence.tcl SEED EDGES FILE, which writes the load's PWL source to FILE and
# prints the end time of the last edge in us.

# PARAMETERS
set light_ma 0.01
set heavy_ma 5.0
set ramp_us 0.2
set start_us 150.0
set settle_us 20.0

proc fail {reason} {
    puts stderr "sequence: $reason"
    exit 1
}

# SEQUENCE
# Returns a list of {time_us load_ma} corners, starting light at 0 us, with EDGES edges
proc load_sequence {seed edges} {
    global light_ma heavy_ma ramp_us start_us
    expr {srand($seed)}
    set points [list [list 0.0 $light_ma] [list $start_us $light_ma]]
    set time $start_us
    set level $light_ma
    set done 0
    while {$done < $edges} {
        if {rand() < 0.25} {
            set dwells [lrepeat [expr {min(20, $edges - $done)}] 0.3]
        } else {
            set dwells [list [expr {2.0 + 38.0 * rand()}]]
        }
        foreach dwell $dwells {
            set level [expr {$level == $light_ma ? $heavy_ma : $light_ma}]
            set time [expr {$time + $ramp_us}]
            lappend points [list $time $level]
            set time [expr {$time + $dwell}]
            lappend points [list $time $level]
            incr done
        }
    }
    return $points
}

proc pwl_source {points} {
    set lines [list "Vctl ictl 0 PWL("]
    foreach point $points {
        lassign $point time load
        lappend lines [format "+ %.4fu %.4g" $time $load]
    }
    lappend lines "+ )"
    join $lines "\n"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh model/sequence.tcl SEED EDGES FILE"
    }
    lassign $argv seed edges path
    if {![string is integer -strict $seed] || ![string is integer -strict $edges] || $edges < 1} {
        fail "the seed and the number of edges must be integers, with at least one edge"
    }
    set points [load_sequence $seed $edges]
    set channel [open $path w]
    puts $channel "* Load sequence written by model/sequence.tcl, seed $seed, $edges edges"
    puts $channel [pwl_source $points]
    close $channel
    puts [format "%.3f" [expr {[lindex $points end 0] + $settle_us}]]
}
