# Runs the model over a long seeded load sequence and the transistors over its first edges, at the
# typical corner, and prints each one's worst deviation and run time. The transistors use the
# extracted core in build/extracted and the other cells' netlists in build/netlist.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root model sequence.tcl]

set seed 7
set model_edges 1000
set transistor_edges 20
set out build/sequence

proc fail {reason} {
    puts "sequence: no figure, $reason"
    exit 1
}

source [file join $root bench files.tcl]

# HEADER
# The typical corner of signoff/mekvo.toml, with its simulator options
proc header {} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models $pdk/ihp-sg13g2/libs.tech/ngspice/models
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib $models/$file $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib" ".option method=gear reltol=1e-4" \
        ".temp 27" ".param vdd=1.8"
    join $lines "\n"
}

# RUN ONE DECK
# Writes the deck with the header after its title, the load and the stop time, runs ngspice in
# its own folder and returns {worst_dev_mv seconds}
proc run_deck {name deck edges extra} {
    global out seed
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set points [load_sequence $seed $edges]
    set stop_us [expr {[lindex $points end 0] + $::settle_us}]
    write_file [file join $folder load.inc] \
        "[pwl_source $points]\n.param tstop=[format %.3f $stop_us]u\n"
    set lines [split [read_file $deck] "\n"]
    write_file [file join $folder run.sp] \
        "[lindex $lines 0]\n[header]\n[join [lrange $lines 1 end] "\n"]"
    foreach {source target} $extra {
        file copy -force $source [file join $folder $target]
    }

    set start [clock milliseconds]
    set status [catch {run_ngspice $folder run.log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [read_file [file join $folder run.log]]
    if {$status} {
        fail "ngspice stopped on $name ($message)"
    }
    if {![regexp -line {^worst_dev_mv = (\S+)$} $log -> worst] || ![string is double -strict $worst]} {
        fail "$name printed no worst deviation, see [file join $folder run.log]"
    }
    list $worst $seconds
}

# TRANSISTOR CELLS
# The closed loop with every cell inlined, so that the run folder holds all it reads
proc transistor_cells {path} {
    set text [read_file build/extracted/ldo_core.spice]
    foreach cell {ldo_bias ldo_pass ldo_divider} {
        append text "\n" [read_file build/netlist/$cell.spice]
    }
    foreach level {src/ldo_open.spice src/ldo.spice} {
        foreach line [split [read_file $level] "\n"] {
            if {![string match ".include*" $line]} {
                append text "\n" $line
            }
        }
    }
    write_file $path $text
}

# MAIN
file mkdir $out
transistor_cells [file join $out ldo.spice]
lassign [run_deck model bench/sequence_model.sp $model_edges \
    [list build/model/ldo.osdi ldo.osdi model/ldo_typ.inc ldo_fit.inc]] model_worst model_seconds
lassign [run_deck transistors bench/sequence_transistors.sp $transistor_edges \
    [list [file join $out ldo.spice] ldo.spice]] transistor_worst transistor_seconds

set report [format "seed %d at typical\nmodel: %d edges, worst deviation %.1f mV, run time %.1f s\ntransistors: first %d edges, worst deviation %.1f mV, run time %.1f s" \
    $seed $model_edges $model_worst $model_seconds $transistor_edges $transistor_worst $transistor_seconds]
write_file [file join $out summary.txt] "$report\n"
puts $report
