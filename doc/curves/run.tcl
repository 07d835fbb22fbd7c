# Simulates the datasheet's curves and draws them with gnuplot. Each bench runs through
# `signoff sim` at one corner, so the extracted core, the models and the corner are signoff's,
# and its deck is then run again in a copy that writes the curve's data.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set out build/curves
set corners {typ slow fast}

proc fail {reason} {
    puts "curves: $reason"
    exit 1
}

source [file join $root bench files.tcl]

# SIGNOFF RUN
# Returns the folder of the bench's run at the corner. signoff sim exits 1 when a row is missed,
# which a curve does not mind, so the run's own log is what must be there.
proc simulate {bench corner} {
    global out
    set folder [file join $out ${bench}_$corner]
    file delete -force $folder
    catch {exec signoff sim signoff/mekvo.toml $bench --corner $corner --samples 0 \
        --out $folder > $folder.log 2>@1}
    set run [file join $folder spec $bench $corner]
    if {![file isdirectory $run]} {
        fail "signoff sim $bench at $corner left no run in $run, see $folder.log"
    }
    return $run
}

# RERUN WITH DATA
# Copies a run folder, applies {pattern replacement} edits to its deck, each of which must match
# once, runs ngspice there and returns the path of the data file
proc rerun {folder edits data} {
    set copy $folder.curve
    file delete -force $copy
    file copy $folder $copy
    set deck [file join $copy run.sp]
    set text [read_file $deck]
    set text [string map [list $folder $copy] $text]
    foreach {pattern replacement} $edits {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            fail "$deck has no line matching $pattern"
        }
    }
    write_file $deck $text
    if {[catch {run_ngspice $copy curve.log} message]} {
        fail "ngspice stopped in $copy ($message)"
    }
    set path [file join $copy $data]
    if {![file exists $path] || [file size $path] == 0} {
        fail "$copy wrote no $data"
    }
    return $path
}

# CURVES
file mkdir $out
foreach corner $corners {
    set model [simulate model $corner]
    file copy -force [rerun [file join $model step] {{^tran (.*)$} "tran \\1\nwrdata step.dat v(vout)"} step.dat] \
        [file join $out step_transistors_$corner.dat]
    file copy -force [rerun [file join $model model_step] {{^tran (.*)$} "tran \\1\nwrdata step.dat v(vout)"} step.dat] \
        [file join $out step_model_$corner.dat]

    set startup [simulate startup $corner]
    file copy -force [rerun $startup {{^save v\(vout\) i\(vibias\)$} "save v(vout) v(vin) i(vibias)"
        {^tran (.*)$} "tran \\1\nwrdata startup.dat v(vin) v(vout)"} startup.dat] \
        [file join $out startup_$corner.dat]

    set train [simulate train $corner]
    file copy -force [rerun $train {{^tran (.*)$} "tran \\1\nwrdata train.dat v(vout)"} train.dat] \
        [file join $out train_$corner.dat]

    set psrr [simulate psrr $corner]
    file copy -force [rerun $psrr {{^let rej = (.*)$} "let rej = \\1\nwrdata psrr.dat rej"} psrr.dat] \
        [file join $out psrr_$corner.dat]
}

# LOOP GAIN
# The loop bench leaves the probe's readings in tian.txt; the margin script turns them into T
set loop [file dirname [simulate loop typ]]
foreach load {10u 1m 5m} {
    set folder [file join $loop typ_iload_$load]
    set table [file join $out loop_typ_$load.dat]
    if {[catch {exec env LOOP_TABLE=$table tclsh bench/loop_margin.tcl [file join $folder tian.txt]} message]
            || ![file exists $table]} {
        fail "no loop gain table at $load ($message)"
    }
}

# PLOTS
foreach script [lsort [glob doc/curves/*.gp]] {
    if {[catch {exec gnuplot -e "data='$out'" $script 2>@1} message]} {
        fail "gnuplot stopped on $script ($message)"
    }
}
puts "curves: drawn from $out"
