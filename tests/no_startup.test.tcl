source [file join [file dirname [file normalize [info script]]] common.tcl]

# COPIES OF THE PROJECT
# One copy as it is and one with the start-up removed, each netlisted and its core
# drawn on its own, since the benches simulate the extracted core.
proc make_copy {name} {
    global root work
    set copy [file join $work $name]
    file mkdir $copy
    foreach item {Makefile xschem src bench signoff tests layout} {
        file copy [file join $root $item] $copy
    }
    return $copy
}

proc simulate {copy bench} {
    set status [catch {
        exec make -C $copy -s netlist layout 2>@1
        exec sh -c "cd '$copy' && signoff sim signoff/mekvo.toml $bench --corner typ --out build/test_$bench" 2>@1
    } output]
    set log [read_file [file join $copy build test_$bench spec $bench typ run.log]]
    list $status $output $log
}

set intact [make_copy intact]
set stuck [make_copy stuck]
set patch_status [catch {
    exec patch -d $stuck -p1 -i [file join $root tests cases bias_no_startup.patch] 2>@1
} patch_output]
check patch_applies {$patch_status == 0} {patch failed: $patch_output}

lassign [simulate $intact iq] intact_status intact_output intact_log
check intact_prints_figure {[regexp -line {^iq_ua = [-0-9.eE+]+$} $intact_log]} \
    {the intact copy printed no iq_ua: $intact_output}

if {$patch_status == 0} {
    lassign [simulate $stuck iq] stuck_status stuck_output stuck_log
    check stuck_ran {$stuck_log ne ""} {the stuck copy left no run log: $stuck_output}
    check stuck_prints_no_figure {$stuck_log ne "" && ![regexp -line {^iq_ua = } $stuck_log]} \
        {the stuck copy printed a figure}
    check stuck_says_why {[regexp -line {^no figure: } $stuck_log]} \
        {the stuck copy gave no reason line}
}

file delete -force $work
