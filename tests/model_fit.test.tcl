source [file join [file dirname [file normalize [info script]]] common.tcl]
set fit_script [file join $root model fit.tcl]
set bench_script [file join $root model bench.tcl]
source $fit_script
source $bench_script

proc run_fit {args} {
    global fit_script
    run_command [info nameofexecutable] $fit_script {*}$args
}

proc write_log {name figures {celsius 27}} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel "Doing analysis at TEMP = [format %.6f $celsius] and TNOM = 27.000000"
    dict for {figure value} $figures {
        puts $channel "$figure = $value"
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= abs($tolerance * $expected)}
}

set ut [thermal_voltage 27.0]

# PASS LAW, KNOWN DEVICE
# Gate drives of a device with is 100 uA, vt 0.58 V, n 1.4 and lambda 0.08/V, found from the forward
# law by bisection, with VIN 1.8 V and VOUT 1.2 V
set device {is 1e-4 vt 0.58 n 1.4 lambda 0.08 c_off 0.45e-12 c_on 1.1e-12}
proc known_vsg {current} {
    global device ut
    dict with device {}
    set forward [expr {$current / (1.0 + $lambda * 0.6)}]
    set low 0.0
    set high 3.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set x [expr {($middle - $vt) / (2.0 * $n * $ut)}]
        if {$is * log(1.0 + exp($x)) ** 2 < $forward} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

proc pass_figures {} {
    global device ut
    dict with device {}
    set figures {}
    foreach {name current} {12u 12e-6 1m 1e-3 5m 5e-3} {
        set vsg [known_vsg $current]
        set share [expr {1.0 / (1.0 + exp(-($vsg - $vt) / (2.0 * $n * $ut)))}]
        lappend figures vg_${name}_mv [expr {(1.8 - $vsg) * 1e3}] vsg_${name}_mv [expr {$vsg * 1e3}] \
            gds_${name}_us [expr {$lambda * $current / (1.0 + $lambda * 0.6) * 1e6}] \
            cgg_${name}_pf [expr {($c_off + ($c_on - $c_off) * $share) * 1e12}]
    }
    return $figures
}

set pass [fit_pass [read_log [write_log pass.log [pass_figures]]] $ut]
check pass_specific_current {[near [dict get $pass is_pass] 1e-4 0.01]} {is_pass [dict get $pass is_pass]}
check pass_threshold {abs([dict get $pass vt_pass] - 0.58) < 1e-3} {vt_pass [dict get $pass vt_pass]}
check pass_slope {[near [dict get $pass n_pass] 1.4 0.01]} {n_pass [dict get $pass n_pass]}
check pass_lambda {[near [dict get $pass lambda_pass] 0.08 0.01]} {lambda_pass [dict get $pass lambda_pass]}
check pass_capacitance {[near [dict get $pass c_pass_off] 0.45e-12 0.02] && [near [dict get $pass c_pass_on] 1.1e-12 0.02]} \
    {c_pass_off [dict get $pass c_pass_off], c_pass_on [dict get $pass c_pass_on]}
check pass_reach_levels {[near [dict get $pass vsg_light] [known_vsg 12e-6] 1e-6] && [near [dict get $pass vsg_full] [known_vsg 5e-3] 1e-6]} \
    {vsg_light [dict get $pass vsg_light], vsg_full [dict get $pass vsg_full]}

# gate drives given light and heavy the wrong way round
set swapped [pass_figures]
set light [dict get $swapped vsg_12u_mv]
dict set swapped vsg_12u_mv [dict get $swapped vsg_5m_mv]
dict set swapped vsg_5m_mv $light
check pass_loads_swapped {[catch {fit_pass [read_log [write_log swapped.log $swapped]] $ut}]} {a swapped gate drive was fitted}

# PAIR LAW
# Far below its specific current the pair gives gm = tail / (2 n ut)
set gm [pair_gm 100e-9 1.5 1.0 $ut]
check pair_weak_inversion {[near $gm [expr {100e-9 / (2.0 * 1.5 * $ut)}] 1e-3]} {gm $gm}

# LOOP, COMPENSATION ALONE
# With a fast pass device the loop is gm beta / (s Cm) near the crossover, so a crossover at 100 kHz
# needs gm = 2 pi 100 kHz 2.9 pF / 0.5 = 3.644 uS, with 90 degrees of margin
set point {cm 2.9e-12 gm_pass 1.0 g_out 1e-6 c_load 500e-12 ratio 0.5 c_fb 0.0 r_fb 150e3
    g_driver 1e-12 c_pass 0.5e-12 c_gate 0.5e-12 c_mirror 0.0 g_mirror 1e-6}
lassign [crossing $point 100e3] gm pm
check loop_gm_known {[near $gm 3.644e-6 0.01]} {gm $gm}
check loop_margin_known {abs($pm - 90.0) < 0.5} {pm $pm}

# a pole at the feedback node at the crossover takes 45 degrees
dict set point c_fb [expr {1.0 / (2.0 * acos(-1.0) * 100e3 * 150e3)}]
lassign [crossing $point 100e3] gm pm
check loop_feedback_pole {abs($pm - 45.0) < 0.5 && [near $gm [expr {3.644e-6 * sqrt(2.0)}] 0.01]} {gm $gm, pm $pm}

# BOOST, NO DEAD BAND
# 100 mV in 100 ns couples 6.1 uA through 6.1 pF, and the detector then passes CB times 100 mV.
# After the ramp the current falls as 1/(1/i_peak + t/(v CB)), with v = tau times 1 V/us, so it
# reaches a tenth of its peak after 9 v CB / i_peak = 18 ns for tau = 2 ns. A detector idling at
# 10 nA keeps its own share of the charge near 1 %.
foreach direction {-1 1} name {sink source} {
    lassign [boost_ramp $direction 10e-9 2e-9 0.0] decay charge peak
    check boost_${name}_charge {[near $charge 0.61e-12 0.02]} {charge $charge}
    check boost_${name}_peak {[near $peak 6.1e-6 0.02]} {peak $peak}
    check boost_${name}_decay {[near $decay 18e-9 0.05]} {decay $decay}
}

# BOOST, GAINS PER DIRECTION
# The sink's gain must follow the falling figure and the source's the rising one, in both orders.
set boost_figures {qgain_dn_pf 11.2 qgain_up_pf 26.3 decay_ns 51 idle_na 0.006}
set first [fit_boost [read_log [write_log boost_a.log $boost_figures]] 250e-9]
dict set boost_figures qgain_dn_pf 26.3
dict set boost_figures qgain_up_pf 11.2
set second [fit_boost [read_log [write_log boost_b.log $boost_figures]] 250e-9]
set charge_down [lindex [boost_ramp -1 [dict get $first i_detector] [dict get $first tau_boost] 750e-9] 1]
check boost_gain_known {[near [dict get $first gain_down] [expr {11.2e-12 * 0.1 / $charge_down}] 1e-6]} \
    {gain_down [dict get $first gain_down]}
check boost_gain_orders {[near [dict get $first gain_down] [expr {[dict get $second gain_down] * 11.2 / 26.3}] 1e-6]
    && [near [dict get $first gain_up] [expr {[dict get $second gain_up] * 26.3 / 11.2}] 1e-6]} \
    {first [dict get $first gain_down] / [dict get $first gain_up], second [dict get $second gain_down] / [dict get $second gain_up]}
lassign [boost_ramp -1 [dict get $first i_detector] [dict get $first tau_boost] 750e-9] decay
check boost_decay_fitted {[near $decay 51e-9 0.01]} {decay $decay}

# BOOST THAT COUPLES NOTHING
# With CB's lower plate on VSS the bench reads about zero charge and a negative decay; the gains
# must come out zero, and a boost coupling on one side only must still be fitted.
set dead {qgain_dn_pf -0.0008 qgain_up_pf -0.0001 decay_ns -31.1 idle_na 0.006}
set none [fit_boost [read_log [write_log boost_dead.log $dead]] 250e-9]
check boost_dead_gains {[dict get $none gain_down] == 0.0 && [dict get $none gain_up] == 0.0} \
    {gains [dict get $none gain_down] and [dict get $none gain_up]}
set one_side {qgain_dn_pf 11.2 qgain_up_pf -0.0001 decay_ns 51 idle_na 0.006}
check boost_one_side_fits {[catch {fit_boost [read_log [write_log boost_one.log $one_side]] 250e-9}]} \
    {a boost with a negative rising charge gain was fitted}

# WHOLE FIT
# Logs typed in from a typical run, with a bias branch of 250 nA and a 600 kOhm divider. The
# quiescent current left for the bias, boost and guard is 8 uA less the divider's 2 uA and twice
# the tail, 76.92 nA plus 12 uA / 286, so 5.762 uA.
set logs [dict create \
    pass [write_log whole_pass.log [pass_figures]] \
    divider [write_log whole_divider.log {r_total_kohm 600 ratio 0.5 cfb_ff 150}] \
    bias [write_log whole_bias.log {ibias_na 250}] \
    boost [write_log whole_boost.log {qgain_dn_pf 11.2 qgain_up_pf 26.3 decay_ns 51 idle_na 0.006}] \
    iq [write_log whole_iq.log {iq_ua 8.0}] \
    loop_10u [write_log whole_loop_10u.log {pm_deg 60.63 ugf_khz 33.81 t1k_db 31.37}] \
    loop_1m [write_log whole_loop_1m.log {pm_deg 61.80 ugf_khz 449.08 t1k_db 53.35}] \
    loop_5m [write_log whole_loop_5m.log {pm_deg 65.06 ugf_khz 597.01 t1k_db 55.73}]]
proc fit_arguments {logs} {
    set arguments {}
    dict for {key path} $logs {
        lappend arguments $key=$path
    }
    return $arguments
}

set output [file join $work whole.inc]
lassign [run_fit $output {*}[fit_arguments $logs]] code text
set written [read_file $output]
check whole_fit_runs {$code == 0 && [string match "*.model ldo_fit mekvo_ldo*" $written]} {exit $code, output '$text'}
set values {}
foreach line [split $written "\n"] {
    if {[regexp {^\+ (\w+)=(\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
check whole_fit_quiescent {[dict exists $values iq0] && [near [dict get $values iq0] 5.762e-6 0.001]} {iq0 '[dict get $values iq0]'}
check whole_fit_tail {[dict exists $values i_tail0] && [near [dict get $values i_tail0] 76.92e-9 0.001]} {values '$values'}
set margins_met 1
foreach {load wanted} {1e-05 60.63 0.001 61.80 0.005 65.06} {
    if {![regexp "phase margin at $load A load: bench \\S+ deg, fitted loop (\\S+) deg" $written -> fitted]
            || abs($fitted - $wanted) > 3.0} {
        set margins_met 0
    }
}
check whole_fit_margins {$margins_met} {written '$written'}

# BROKEN INPUTS
# Every case must exit non-zero with a reason and leave no parameter file.
proc broken {name logs} {
    global work
    set output [file join $work $name.inc]
    lassign [run_fit $output {*}[fit_arguments $logs]] code text
    check broken_$name {$code != 0 && [string match "fit: no parameters, *" $text] && ![file exists $output]} \
        {exit $code, output '$text'}
}

broken missing_file [dict replace $logs boost [file join $work absent.log]]
broken missing_key [dict remove $logs iq]
broken missing_figure [dict replace $logs boost [write_log no_decay.log {qgain_dn_pf 11.2 qgain_up_pf 26.3 idle_na 0.006}]]
broken garbled_figure [dict replace $logs loop_1m [write_log nan_margin.log {pm_deg nan ugf_khz 449.08}]]
broken loop_without_margin [dict replace $logs loop_5m [write_log no_margin.log {ugf_khz 597.01 t1k_db 55.73}]]
broken negative_crossover [dict replace $logs loop_10u [write_log negative.log {pm_deg 60.63 ugf_khz -33.81}]]
broken unknown_key [dict replace $logs extra [dict get $logs iq]]
broken hot_loop [dict replace $logs loop_1m [write_log hot_loop.log {pm_deg 61.80 ugf_khz 449.08} 105]]
broken hot_pass [dict replace $logs pass [write_log hot_pass.log [pass_figures] 105]]
broken no_temperature [dict map {key path} $logs {
    set text [read_file $path]
    set bare [file join $work bare_$key.log]
    set channel [open $bare w]
    puts -nonewline $channel [regsub -all -line {^Doing analysis.*$} $text ""]
    close $channel
    set bare
}]

lassign [run_fit] code text
check no_arguments {$code != 0 && [string match "fit: no parameters, *" $text]} {exit $code, output '$text'}

# AGREEMENT
# The worse edge counts, whichever it is, and a model below the transistors counts as much as above.
check worse_under {abs([worse_deviation 120 100 100 100] - 20.0) < 1e-9} {[worse_deviation 120 100 100 100]}
check worse_over {abs([worse_deviation 100 120 100 100] - 20.0) < 1e-9} {[worse_deviation 100 120 100 100]}
check worse_unequal_first {abs([worse_deviation 110 95 100 100] - 10.0) < 1e-9} {[worse_deviation 110 95 100 100]}
check worse_unequal_second {abs([worse_deviation 95 110 100 100] - 10.0) < 1e-9} {[worse_deviation 95 110 100 100]}
check worse_relative {abs([worse_deviation 130 100 100 200] - 50.0) < 1e-9} {[worse_deviation 130 100 100 200]}
check worse_bad_figure {[catch {worse_deviation 130 100 0 100}] && [catch {worse_deviation x 100 100 100}]} {a figure that is no number or zero was taken}

# BENCH WITHOUT SIGNOFF
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
lassign [run_command [info nameofexecutable] $bench_script] code text
check bench_needs_signoff {$code != 0 && [string match "model: no figure, *" $text] && ![regexp { = } $text]} {exit $code, output '$text'}
array set env $saved

file delete -force $work
