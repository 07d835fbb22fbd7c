source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases_dir [file join $root tests cases benches]

# FIGURES OF EACH DECK
set figures {
    reg {vout_err_mv}
    iq {iq_ua}
    step {undershoot_mv overshoot_mv rebound_up_mv rebound_down_mv settle_up_us settle_down_us}
    static {verr_mv}
    dropout {vout_v error_mv}
    psrr {psrr_1k_db psrr_100k_db}
    startup {vout_err_mv ibias_na vout_peak_v}
    startup_peak {vout_peak_v}
    train {dev_mv end_err_mv}
    boost {rest_na peak_fall_ua onset_fall_ns charge_fall_pc return_fall_pct drive80_fall_ua tail_vsd_fall_v
        peak_rise_ua onset_rise_ns charge_rise_pc return_rise_pct drive80_rise_ua tail_vsd_rise_v}
}

# BASE COPY
# Netlisted once, and every stand-in's copy starts from it.
set base [file join $work base]
file mkdir $base
foreach item {Makefile xschem src bench signoff} {
    file copy [file join $root $item] $base
}
set netlist_status [catch {exec make -C $base -s netlist 2>@1} netlist_output]
check netlist {$netlist_status == 0} {make netlist failed: $netlist_output}
if {$netlist_status} {
    file delete -force $work
    exit 0
}

# RUNS
# One copy a stand-in. signoff runs at most 3 decks at once, and every deck sets
# one ngspice thread. temp=27 keeps the rows' own temperatures out. static runs on
# its own, because --samples applies to every deck of a call and takes no fewer
# than 2, of which the first is read. The other decks run with --samples 0, which
# leaves out the mismatch rows of step and train.
proc simulate {copy bench out} {
    set samples [expr {$bench eq "static" ? "--samples 2" : "--samples 0"}]
    set status [catch {
        exec sh -c "cd '$copy' && signoff sim signoff/mekvo.toml $bench --corner typ --at temp=27 $samples -j 3 --out $out" 2>@1
    } output]
    list $status $output
}

proc run_standin {standin benches {target src/ldo_open.spice}} {
    global base work cases_dir
    set copy [file join $work $standin]
    file copy $base $copy
    file copy -force [file join $cases_dir $standin.spice] [file join $copy $target]
    set others [lsearch -all -inline -not -exact $benches static]
    if {[llength $others] > 0} {
        simulate $copy $others build/test_$standin
    }
    if {"static" in $benches} {
        simulate $copy static build/test_${standin}_static
    }
}

proc run_log {standin bench {load ""}} {
    global work
    set out [expr {$bench eq "static" ? "test_${standin}_static" : "test_$standin"}]
    set folder [file join $work $standin build $out spec $bench]
    if {$bench eq "static"} {
        set pattern typ*_sample_1
    } elseif {$load eq ""} {
        set pattern typ*
    } else {
        set pattern typ_iload_${load}_*
    }
    # rows at another supply (a crossing row) add their own run folders, which are not the stand-in's
    set runs [lsearch -all -inline -not [glob -nocomplain -type d -directory $folder $pattern] *_vdd_*]
    if {[llength $runs] != 1} {
        return ""
    }
    read_file [file join [lindex $runs 0] run.log]
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)\\s*\$" $log -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# a known answer within an absolute tolerance
proc expect {case standin bench load name value tolerance} {
    set log [run_log $standin $bench $load]
    set measured [figure $log $name]
    if {$log eq ""} {
        puts "FAIL $case: $bench left no run log"
    } elseif {$measured eq ""} {
        puts "FAIL $case: $bench printed no $name"
    } elseif {abs($measured - $value) > $tolerance} {
        puts "FAIL $case: $name = $measured, expected $value within $tolerance"
    } else {
        puts "PASS $case"
    }
}

# no figure at any of the loads, and the deck's own "no figure" line
proc expect_none {case standin bench {loads {""}}} {
    global figures
    foreach load $loads {
        set log [run_log $standin $bench $load]
        set where [expr {$load eq "" ? $bench : "$bench at $load"}]
        if {$log eq ""} {
            puts "FAIL $case: $where left no run log"
            return
        }
        foreach name [dict get $figures $bench] {
            if {[regexp -line "^$name = (.*)\$" $log -> value]} {
                puts "FAIL $case: $where printed $name = $value"
                return
            }
        }
        if {![regexp -line {^no figure: } $log]} {
            puts "FAIL $case: $where gave no \"no figure\" line"
            return
        }
    }
    puts "PASS $case"
}

set loads {10u 1m 5m}

# NOMINAL
# 1.200 V behind 2.5 ohm, 242.5 nA in the monitor, 6.4 uA of own supply current
run_standin nominal {reg iq static dropout startup_peak}
expect nominal_reg_10u nominal reg 10u vout_err_mv -0.025 0.005
expect nominal_reg_1m nominal reg 1m vout_err_mv -2.5 0.05
expect nominal_reg_5m nominal reg 5m vout_err_mv -12.5 0.1
expect nominal_iq nominal iq "" iq_ua 6.4 0.05
expect nominal_static nominal static "" verr_mv -2.5 0.05
expect nominal_dropout_vout nominal dropout "" vout_v 1.1875 0.0002
expect nominal_dropout_error nominal dropout "" error_mv -12.5 0.1
expect nominal_startup_peak_10u nominal startup_peak 10u vout_peak_v 1.199975 0.0005
expect nominal_startup_peak_1m nominal startup_peak 1m vout_peak_v 1.1975 0.0005

# SUPPLY REJECTION
run_standin psrr {psrr}
expect psrr_1k psrr psrr "" psrr_1k_db 60.00 0.1
expect psrr_100k psrr psrr "" psrr_100k_db 23.01 0.1

# LOAD STEP, EXCURSIONS IN BOTH ORDERS
foreach standin {step_first step_second} {
    run_standin $standin {step}
    expect ${standin}_undershoot $standin step "" undershoot_mv 50 0.1
    expect ${standin}_overshoot $standin step "" overshoot_mv 70 0.1
    expect ${standin}_rebound_up $standin step "" rebound_up_mv 25 0.1
    expect ${standin}_rebound_down $standin step "" rebound_down_mv 15 0.1
}

# SETTLING, BOTH EDGES IN BOTH ORDERS
# each edge enters the band once before it settles
foreach {standin up down} {settle_first 3 7 settle_second 7 3} {
    run_standin $standin {step}
    expect ${standin}_up $standin step "" settle_up_us $up 0.02
    expect ${standin}_down $standin step "" settle_down_us $down 0.02
}

# SETTLING INSIDE THE BAND
run_standin settle_none {step}
expect settle_none_up settle_none step "" settle_up_us 0 0.02
expect settle_none_down settle_none step "" settle_down_us 0 0.02

# LOAD TRAIN, WORST EDGE AND END ERROR IN BOTH SENSES
foreach {standin end_error} {train_rise 10 train_fall -15} {
    run_standin $standin {train}
    expect ${standin}_dev $standin train "" dev_mv 80 0.1
    expect ${standin}_end_err $standin train "" end_err_mv $end_error 0.1
}

# START-UP, OVERSHOOTS IN BOTH ORDERS
foreach standin {startup_first startup_second} {
    run_standin $standin {startup startup_peak}
    expect ${standin}_vout_err $standin startup "" vout_err_mv -10 0.1
    expect ${standin}_ibias $standin startup "" ibias_na 242.5 5
    expect ${standin}_peak $standin startup "" vout_peak_v 1.3 0.0005
    expect ${standin}_peak_10u $standin startup_peak 10u vout_peak_v 1.3 0.0005
    expect ${standin}_peak_1m $standin startup_peak 1m vout_peak_v 1.3 0.0005
}

# BIAS MONITOR AT ZERO
# startup prints as measured, so its bias reads zero there
run_standin bias_off {reg iq step static dropout psrr startup train}
expect_none bias_off_reg bias_off reg $loads
foreach bench {iq step static dropout psrr train} {
    expect_none bias_off_$bench bias_off $bench
}
expect bias_off_startup_ibias bias_off startup "" ibias_na 0 1
expect bias_off_startup_vout_err bias_off startup "" vout_err_mv -2.5 0.05

# VOUT 40 MV OFF
# static keeps its figure inside 100 mV, and dropout is gated by bias and ripple alone
foreach {standin offset} {vout_low -40 vout_high 40} {
    run_standin $standin {reg iq step static dropout psrr train}
    expect_none ${standin}_reg $standin reg $loads
    foreach bench {iq step psrr train} {
        expect_none ${standin}_$bench $standin $bench
    }
    expect ${standin}_static $standin static "" verr_mv $offset 0.1
    expect ${standin}_dropout_vout $standin dropout "" vout_v [expr {1.2 + $offset / 1000.0}] 0.0002
    expect ${standin}_dropout_error $standin dropout "" error_mv $offset 0.1
}

# VOUT 150 MV LOW
run_standin vout_sag {static dropout}
expect_none vout_sag_static vout_sag static
expect vout_sag_dropout_vout vout_sag dropout "" vout_v 1.05 0.0002
expect vout_sag_dropout_error vout_sag dropout "" error_mv -150 0.1

# RIPPLE BEFORE THE EVENT
run_standin ripple {reg iq step static dropout train}
expect_none ripple_reg ripple reg $loads
foreach bench {iq step static dropout train} {
    expect_none ripple_$bench ripple $bench
}

# FLOATING VOUT
# dropout and startup print as measured, so their figures must show the fault
run_standin floating {reg iq step static dropout psrr startup startup_peak train}
expect_none floating_reg floating reg $loads
foreach bench {iq step static psrr train} {
    expect_none floating_$bench floating $bench
}
expect floating_dropout floating dropout "" vout_v 0 0.001
expect floating_startup floating startup "" vout_err_mv -1200 1
set peaks {}
set runs 0
foreach load {10u 1m} {
    set log [run_log floating startup_peak $load]
    if {$log ne ""} {
        incr runs
        lappend peaks [figure $log vout_peak_v]
    }
}
if {$runs < 2} {
    puts "FAIL floating_startup_peak: startup_peak left [expr {2 - $runs}] of its 2 run logs out"
} else {
    check floating_startup_peak {[join $peaks ""] eq ""} \
        {a dead output printed vout_peak_v [join $peaks {, }] at 10 uA and 1 mA, which meets the 1.35 V row}
}

# MISSING INCLUDE
# src/ldo.spice names an ldo_open.spice that is not there
set missing [file join $work missing]
file copy $base $missing
file delete [file join $missing src ldo_open.spice]
foreach bench [lsearch -all -inline -not -exact [dict keys $figures] boost] {
    lassign [simulate $missing $bench build/test_$bench] status output
    set printed {}
    foreach log [glob -nocomplain [file join $missing build test_$bench spec $bench * run.log]] {
        foreach name [dict get $figures $bench] {
            if {[figure [read_file $log] $name] ne ""} {
                lappend printed $name
            }
        }
    }
    check missing_include_$bench {$status != 0 && [llength $printed] == 0} \
        {signoff exit status $status, figures printed: '$printed', output: $output}
}

# BOOST BLOCK BENCH
# The fixture is replaced, so I_B is a known waveform, unlike on the two edges
set fixture bench/blocks/boost_fixture.spice
run_standin boost_known {boost} $fixture
foreach {name value tolerance} {
    rest_na 0.5 0.02 peak_fall_ua 10 0.05 peak_rise_ua 4 0.05 onset_fall_ns 26.67 1.5 onset_rise_ns 11.67 1.5
    charge_fall_pc 0.40 0.005 charge_rise_pc 0.14 0.003 return_fall_pct 40.1 1 return_rise_pct 0.36 0.05
    drive80_fall_ua 4.8 0.15 drive80_rise_ua 0.006 0.001 tail_vsd_fall_v 0.30 0.005 tail_vsd_rise_v 0.24 0.005
} {
    expect boost_known_$name boost_known boost "" $name $value $tolerance
}

# an edge with no boost current prints only the rest figure
run_standin boost_silent {boost} $fixture
expect boost_silent_rest boost_silent boost "" rest_na 0.5 0.02
set log [run_log boost_silent boost]
set printed {}
foreach name [lrange [dict get $figures boost] 1 end] {
    if {[regexp -line "^$name = " $log]} {
        lappend printed $name
    }
}
check boost_silent_edges {$log ne "" && [llength $printed] == 0 && [regexp -line {^no figure: } $log]} \
    {printed $printed, or no run log or "no figure" line}

run_standin boost_stuck {boost} $fixture
expect_none boost_stuck boost_stuck boost

# without its fixture the deck must fail and print nothing
set missing_fixture [file join $work missing_fixture]
file copy $base $missing_fixture
file delete [file join $missing_fixture $fixture]
lassign [simulate $missing_fixture boost build/test_boost] status output
set printed {}
foreach log [glob -nocomplain [file join $missing_fixture build test_boost spec boost * run.log]] {
    foreach name [dict get $figures boost] {
        if {[figure [read_file $log] $name] ne ""} {
            lappend printed $name
        }
    }
}
check missing_fixture_boost {$status != 0 && [llength $printed] == 0} \
    {signoff exit status $status, figures printed: '$printed', output: $output}

file delete -force $work
