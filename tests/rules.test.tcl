source [file join [file dirname [file normalize [info script]]] common.tcl]
set deck [file join $root layout rules.drc]
set rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# Each case is drawn as its own cell, with boxes in um given as Magic layer types
# (ndiff and psubdiff outside a well are N+ and a tie, metal7 is TopMetal2). Every
# rule not named in a case's counts must report zero.
set cases {}
proc add_case {name counts boxes} {
    global cases
    lappend cases $name $counts $boxes
}

# LU.B
# The N+ strip's far edge sets the distance, because every part of it must be in reach.
add_case lu_b_19_9 {LU.b 0} {
    ndiff 0 0 0.3 1
    psubdiff 19.9 0 20.9 1
}
add_case lu_b_20_1 {LU.b 1} {
    ndiff 0 0 0.3 1
    psubdiff 20.1 0 21.1 1
}
add_case lu_b_far_part {LU.b 1} {
    ndiff 0 0 10.3 1
    psubdiff 20.1 0 21.1 1
}
add_case lu_b_diagonal_19_8 {LU.b 0} {
    ndiff 0 0 0.3 0.3
    psubdiff 14 14 15 15
}
add_case lu_b_diagonal_20_1 {LU.b 1} {
    ndiff 0 0 0.3 0.3
    psubdiff 14.2 14.2 15.2 15.2
}
add_case lu_b_tie_in_nwell {LU.b 1} {
    ndiff 0 0 0.3 1
    nwell 17 -3 24 4
    psubdiff 19.9 0 20.9 1
}
add_case lu_b_nplus_in_nwell {LU.b 0} {
    nwell 0 0 5 5
    nsubdiff 1 1 2 2
}

# METAL1
# A 3 um line with a 1.2 um neighbour beside its middle
add_case m1_e_0_22 {M1.e 0} {
    metal1 0 0 0.31 3
    metal1 0.53 0.9 0.73 2.1
}
add_case m1_e_0_21 {M1.e 1} {
    metal1 0 0 0.31 3
    metal1 0.52 0.9 0.72 2.1
}
add_case m1_e_narrow_line {M1.e 0} {
    metal1 0 0 0.29 3
    metal1 0.5 0.9 0.7 2.1
}
add_case m1_e_short_run {M1.e 0} {
    metal1 0 0 0.31 3
    metal1 0.52 1.05 0.72 1.95
}
add_case m1_e_both_wide {M1.e 1} {
    metal1 0 0 0.31 3
    metal1 0.52 0.9 0.83 2.1
}

# METAL2 TO METAL5
foreach {layer rule} {metal2 M2.e metal3 M3.e metal4 M4.e metal5 M5.e} {
    add_case ${layer}_e_0_24 [list $rule 0] [subst {
        $layer 0 0 0.4 3
        $layer 0.64 0.9 0.84 2.1
    }]
    add_case ${layer}_e_0_23 [list $rule 1] [subst {
        $layer 0 0 0.4 3
        $layer 0.63 0.9 0.83 2.1
    }]
}
add_case metal2_e_narrow_line {M2.e 0} {
    metal2 0 0 0.39 3
    metal2 0.62 0.9 0.82 2.1
}

# WIDTH AND RUN OVER 10 UM
# A 10.1 um bus 30 um long, with a 1 um neighbour beside its middle
foreach {layer prefix} {metal1 M1 metal4 M4} {
    add_case ${layer}_f_0_6 [list $prefix.f 0 $prefix.e 0] [subst {
        $layer 0 0 10.1 30
        $layer 10.7 9.75 11.7 20.25
    }]
    add_case ${layer}_f_0_55 [list $prefix.f 1 $prefix.e 0] [subst {
        $layer 0 0 10.1 30
        $layer 10.65 9.75 11.65 20.25
    }]
    add_case ${layer}_f_short_run [list $prefix.f 0 $prefix.e 0] [subst {
        $layer 0 0 10.1 30
        $layer 10.65 10.25 11.65 19.75
    }]
}
add_case metal1_f_short_run_0_21 {M1.f 0 M1.e 1} {
    metal1 0 0 10.1 30
    metal1 10.31 10.25 11.31 19.75
}
add_case metal1_f_narrow_bus {M1.f 0 M1.e 0} {
    metal1 0 0 9.9 30
    metal1 10.45 9.75 11.45 20.25
}

# TOPMETAL2
# A 5.1 um line 60 um long, with a 2 um neighbour beside its middle
add_case tm2_5 {TM2.bR 0} {
    metal7 0 0 5.1 60
    metal7 10.1 4.5 12.1 55.5
}
add_case tm2_4_9 {TM2.bR 1} {
    metal7 0 0 5.1 60
    metal7 10 4.5 12 55.5
}
add_case tm2_short_run {TM2.bR 0} {
    metal7 0 0 5.1 60
    metal7 10 5.5 12 54.5
}
add_case tm2_narrow_line {TM2.bR 0} {
    metal7 0 0 4.9 60
    metal7 9.8 4.5 11.8 55.5
}

# DRAWING
set script [file join $work draw.tcl]
set channel [open $script w]
foreach {name counts boxes} $cases {
    puts $channel "load $name"
    foreach {type x1 y1 x2 y2} $boxes {
        puts $channel "box values ${x1}um ${y1}um ${x2}um ${y2}um"
        puts $channel "paint $type"
    }
    puts $channel "gds write [file join $work $name.gds]"
}
puts $channel "load rules_empty"
puts $channel "gds write [file join $work rules_empty.gds]"
puts $channel "quit -noprompt"
close $channel

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
catch {
    exec sh -c "cd '$work' && timeout 300 magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null" 2>@1
} draw_output
set names rules_empty
foreach {name counts boxes} $cases {
    lappend names $name
}
set missing {}
foreach name $names {
    if {![file exists [file join $work $name.gds]]} {
        lappend missing $name
    }
}
check draw {[llength $missing] == 0} {Magic wrote no GDS for $missing: [string range $draw_output end-300 end]}

# RUNS
proc run_deck {args} {
    global deck
    set arguments {}
    foreach {name value} $args {
        lappend arguments -rd $name=$value
    }
    run_command timeout 300 klayout -b -r $deck {*}$arguments
}

proc verdict {output} {
    if {[regexp -line {^rules: (PASS|FAIL)\M} $output -> word]} {
        return $word
    }
    return ""
}

# a count for every rule, the named ones as given and the rest at zero
proc expect_counts {name counts} {
    global work rules
    lassign [run_deck input [file join $work $name.gds]] code output
    set total 0
    set wrong {}
    foreach rule $rules {
        set expected [expr {[dict exists $counts $rule] ? [dict get $counts $rule] : 0}]
        incr total $expected
        if {![regexp -line "^[string map {. \\.} $rule]: (\\d+) violations\$" $output -> count]} {
            lappend wrong "no count for $rule"
        } elseif {$count != $expected} {
            lappend wrong "$rule = $count, expected $expected"
        }
    }
    set want [expr {$total == 0 ? "PASS" : "FAIL"}]
    if {[verdict $output] ne $want} {
        lappend wrong "verdict [verdict $output], expected $want"
    }
    if {($code == 0) != ($total == 0)} {
        lappend wrong "exit code $code"
    }
    if {[llength $wrong] == 0} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: [join $wrong {; }] | [string map {"\n" " | "} [string range $output 0 400]]"
    }
}

# no count at all, a non-zero exit and a FAIL verdict giving the reason
proc expect_refusal {name reason args} {
    lassign [run_deck {*}$args] code output
    if {$code == 0} {
        puts "FAIL $name: exit code 0"
    } elseif {![regexp -line "^rules: FAIL, $reason" $output]} {
        puts "FAIL $name: no FAIL verdict for \"$reason\" in [string map {"\n" " | "} $output]"
    } elseif {[regexp -line {violations$} $output]} {
        puts "FAIL $name: counts printed for an input that cannot be checked"
    } else {
        puts "PASS $name"
    }
}

foreach {name counts boxes} $cases {
    expect_counts $name $counts
}

# MARKER DATABASE
set database [file join $work tm2_4_9.lyrdb]
run_deck input [file join $work tm2_4_9.gds] report $database
set markers [read_file $database]
set items [regexp -all {<item>} $markers]
set categories [regexp -all -inline {<category>'[^<]*'</category>} $markers]
check report_markers {$items == 1 && $categories eq {<category>'TM2.bR'</category>}} \
    {$items markers in categories $categories, expected one TM2.bR marker}

# INPUTS THAT CANNOT BE CHECKED
set garbled [file join $work garbled.gds]
set channel [open $garbled w]
puts $channel "HEADER 600 but not a stream file"
close $channel
set cut [file join $work cut.gds]
set channel [open [file join $work tm2_4_9.gds] rb]
set stream [read $channel]
close $channel
set channel [open $cut wb]
puts -nonewline $channel [string range $stream 0 [expr {[string length $stream] / 2}]]
close $channel

expect_refusal input_missing "cannot read" input [file join $work nofile.gds]
expect_refusal input_not_given "no input"
expect_refusal input_garbled "cannot load" input $garbled
expect_refusal input_cut "cannot load" input $cut
expect_refusal input_no_such_cell "cannot load" input [file join $work tm2_4_9.gds] topcell nocell
expect_refusal input_empty_cell "cell rules_empty holds nothing" input [file join $work rules_empty.gds]

file delete -force $work
