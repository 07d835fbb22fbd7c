set tests_dir [file dirname [file normalize [info script]]]
cd [file dirname $tests_dir]

# KNOWN MISSES
set known_misses {}
set misses_file [file join $tests_dir known_misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set name [string trim $line]
        if {$name ne "" && ![string match #* $name]} {
            lappend known_misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0

proc report {name verdict reason} {
    global known_misses passed failed missed
    if {$verdict eq "PASS"} {
        puts "PASS $name"
        incr passed
    } elseif {$name in $known_misses} {
        puts "MISS $name: $reason"
        incr missed
    } else {
        puts "FAIL $name: $reason"
        incr failed
    }
}

# RUN EACH FILE
# A test file runs in its own tclsh from the project root and prints one line
# a case, "PASS case" or "FAIL case: reason". Cases are reported as file.case,
# which is also the form of a name in tests/known_misses.txt.
foreach path [lsort [glob -nocomplain -directory $tests_dir *.test.tcl]] {
    set file_name [string range [file tail $path] 0 end-[string length .test.tcl]]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output options]
    set cases 0
    foreach line [split $output "\n"] {
        if {[regexp {^PASS (\S+)\s*$} $line -> case]} {
            report $file_name.$case PASS ""
            incr cases
        } elseif {[regexp {^FAIL ([^\s:]+):?\s*(.*)$} $line -> case reason]} {
            report $file_name.$case FAIL $reason
            incr cases
        }
    }

    # A file that stops early counts as one failed case of its own
    if {$status} {
        set message "no message"
        foreach line [split $output "\n"] {
            if {![regexp {^(PASS|FAIL) } $line] && [string trim $line] ne ""} {
                set message [string trim $line]
                break
            }
        }
        report $file_name FAIL "the file ended with an error ($message)"
    } elseif {$cases == 0} {
        report $file_name FAIL "the file reported no test case"
    }
}

if {[llength $known_misses] > 0} {
    puts "$passed passed, $failed failed, $missed missed"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
