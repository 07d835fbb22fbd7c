source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root model sequence.tcl]
source $script

proc levels_of {points} {
    lmap point $points {lindex $point 1}
}

# edges are the changes of level between two corners
proc edge_count {points} {
    set count 0
    set previous [lindex $points 0 1]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 1] != $previous} {
            incr count
            set previous [lindex $point 1]
        }
    }
    return $count
}

# KNOWN SEQUENCE
set points [load_sequence 7 40]
check edges_counted {[edge_count $points] == 40} {[edge_count $points] edges, not 40}
check light_start {[lindex $points 0 1] == 0.01 && [lindex $points 1] eq {150.0 0.01}} {starts with [lrange $points 0 1]}
check two_levels {[lsort -unique -real [levels_of $points]] eq {0.01 5.0}} {levels [lsort -unique -real [levels_of $points]]}
set first_edge [lindex $points 2]
check first_edge_up {[lindex $first_edge 1] == 5.0 && abs([lindex $first_edge 0] - 150.2) < 1e-9} {first edge ends at $first_edge}

# ramps take 200 ns and no time runs backwards
set ramps_right 1
set ordered 1
for {set index 1} {$index < [llength $points]} {incr index} {
    lassign [lindex $points [expr {$index - 1}]] previous_time previous_level
    lassign [lindex $points $index] time level
    if {$time < $previous_time} {
        set ordered 0
    }
    if {$level != $previous_level && abs($time - $previous_time - 0.2) > 1e-9} {
        set ramps_right 0
    }
}
check time_ordered {$ordered} {a corner goes back in time}
check ramps_200ns {$ramps_right} {a level change does not take 200 ns}

# the long run starts with the short one, so the transistors see the model's first edges
set long [load_sequence 7 1000]
set short [load_sequence 7 20]
check same_start {[lrange $long 0 [expr {[llength $short] - 2}]] eq [lrange $short 0 end-1]} {the first 20 edges differ}
check seed_matters {[load_sequence 8 20] ne $short} {seeds 7 and 8 give the same sequence}

# a train's half period is a 200 ns ramp and 300 ns at the level
set dwells {}
for {set index 2} {$index < [llength $long] - 1} {incr index 2} {
    lappend dwells [format %.3f [expr {[lindex $long [expr {$index + 1}] 0] - [lindex $long $index 0]}]]
}
check train_dwell {"0.300" in $dwells} {no 300 ns dwell in 1000 edges}
check long_dwells {[llength [lsearch -all -regexp $dwells {^([2-9]|[1-3][0-9])\.}]] > 0} {no dwell of 2 us or more}

# BAD ARGUMENTS
set file [file join $work load.inc]
lassign [run_command [info nameofexecutable] $script 7 x $file] code output
check text_edges_fail {$code != 0} {a count of x was taken: $output}
lassign [run_command [info nameofexecutable] $script 7 0 $file] code output
check zero_edges_fail {$code != 0} {zero edges were taken: $output}
lassign [run_command [info nameofexecutable] $script 7] code output
check missing_file_fails {$code != 0} {a missing file argument was taken: $output}

# WRITTEN SOURCE
lassign [run_command [info nameofexecutable] $script 7 20 $file] code output
set text [read_file $file]
check written {$code == 0 && [string match "*Vctl ictl 0 PWL(*" $text]} {exit $code, $output}
check stop_time {[string is double -strict $output] && abs($output - ([lindex $short end 0] + 20.0)) < 1e-3} {printed $output}

file delete -force $work
