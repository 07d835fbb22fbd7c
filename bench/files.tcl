# FILE AND SIMULATOR HELPERS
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

# Runs run.sp in its folder with the kit's .spiceinit beside it, the log going to LOG there.
# An ngspice failure raises an error for the caller to report.
proc run_ngspice {folder log} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    file copy -force $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder
    exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b run.sp > $log 2>&1"
}
