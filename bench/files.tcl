# FILE HELPERS
# Shared by model/sequence_run.tcl and doc/curves/run.tcl, each of which defines its own fail
proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
