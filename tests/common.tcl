# SHARED BY THE TEST FILES
# Sets root and a scratch folder work named after the calling file, and gives check and read_file.
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    [file rootname [file rootname [file tail $::argv0]]]_test_[pid]]
file delete -force $work
file mkdir $work

proc check {name condition reason} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: [string map {"\n" " | "} [uplevel 1 [list subst $reason]]]"
    }
}

proc read_file {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a command's exit code and its output, with a failed run as a code rather than an error
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
    }
    list $code $output
}
