# Reason lines must never contain " = ", or signoff would read them as figures

# CONSTANTS
set boltzmann 1.380649e-23
set electron 1.602176634e-19
set pi [expr {acos(-1.0)}]

# Bench conditions that the block benches and the step share
set vout_nominal 1.2
set load_capacitance 500e-12
set boost_ramp_v 0.1
set boost_ramp_s 100e-9
set pass_loads {12u 12e-6 1m 1e-3 5m 5e-3}
set loop_loads {10u 10e-6 1m 1e-3 5m 5e-3}

# Design constants of the cells, currents in units of the bias branch
set tail_units [expr {4.0 / 13.0}]
set copy_cap_units 24.0
set detector_units [expr {1.0 / 3.0}]  ;# detector idle, 83 of 255 nA at typical
set sink_dead_units 3.0
set source_dead_units 4.0              ;# eight units at B against twice the detector current
set guard_units 12.0
set copy_ratio 286.0
set copy_sharpness 4.0
set compensation 2.9e-12
set coupling 6.1e-12

# Not seen by the block benches, so estimated
set early_voltage 1000.0               ;# the loop's gain below 10 Hz puts it near 300 to 1400 V
set mirror_capacitance 0.2e-12

# READING LOGS
# A figure is a line "name = number", and a name printed twice keeps its first value. The first
# analysis of a deck runs at the deck's temperature, later ones may sweep it. A bench may give
# several logs (a deck's and its script's).
proc read_log {paths} {
    set figures [dict create]
    set temperatures {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set first_analysis 1
        foreach line [split $text "\n"] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                    && ![dict exists $figures $name]} {
                dict set figures $name $value
            }
            if {$first_analysis && [regexp {TEMP = (\S+)} $line -> value]
                    && [string is double -strict $value]} {
                lappend temperatures $value
                set first_analysis 0
            }
        }
    }
    dict create path [join $paths " and "] figures $figures temperatures $temperatures
}

proc figure {log name} {
    set path [dict get $log path]
    if {![dict exists $log figures $name]} {
        error "$path has no figure $name"
    }
    set value [dict get $log figures $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$path gives $name as '$value', not a number"
    }
    return [expr {double($value)}]
}

proc positive_figure {log name} {
    set value [figure $log $name]
    if {$value <= 0.0} {
        error "[dict get $log path] gives $name as $value, which must be positive"
    }
    return $value
}

# One corner a fit, so every temperature stated in the logs must agree
proc corner_temperature {logs} {
    set temperatures {}
    foreach key [lsort [dict keys $logs]] {
        foreach value [dict get $logs $key temperatures] {
            lappend temperatures [list $value [dict get $logs $key path]]
        }
    }
    if {[llength $temperatures] == 0} {
        error "no log states its temperature"
    }
    lassign [lindex $temperatures 0] first first_path
    foreach pair $temperatures {
        lassign $pair value path
        if {abs($value - $first) > 0.01} {
            error "$path ran at $value C and $first_path at $first C, not one corner"
        }
    }
    return $first
}

proc thermal_voltage {celsius} {
    global boltzmann electron
    expr {$boltzmann * ($celsius + 273.15) / $electron}
}

# SEARCHES
proc bisect {function low high target {steps 200}} {
    set f_low [expr {[{*}$function $low] - $target}]
    set f_high [expr {[{*}$function $high] - $target}]
    if {$f_low * $f_high > 0.0} {
        error "no solution between $low and $high"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [expr {[{*}$function $middle] - $target}]
        if {$f_middle * $f_low > 0.0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

proc golden {function low high {steps 80}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set f_a [{*}$function $a]
    set f_b [{*}$function $b]
    for {set step 0} {$step < $steps} {incr step} {
        if {$f_a < $f_b} {
            set high $b
            set b $a
            set f_b $f_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set f_a [{*}$function $a]
        } else {
            set low $a
            set a $b
            set f_a $f_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set f_b [{*}$function $b]
        }
    }
    expr {0.5 * ($low + $high)}
}

# COMPLEX ARITHMETIC
source [file join [file dirname [file dirname [file normalize [info script]]]] bench complex.tcl]

# PASS DEVICE
# The smooth law in saturation, i = is ln^2(1 + exp((vsg - vt)/(2 n ut))), inverted for the gate drive
proc softplus {x} {
    expr {$x > 40.0 ? $x : log(1.0 + exp($x))}
}

proc logistic {x} {
    expr {1.0 / (1.0 + exp(-$x))}
}

proc pass_vsg {current is vt n ut} {
    set root [expr {sqrt($current / $is)}]
    set level [expr {$root < 1e-6 ? log($root) : ($root > 40.0 ? $root : log(exp($root) - 1.0))}]
    expr {$vt + 2.0 * $n * $ut * $level}
}

proc spread_for {n is currents ut} {
    lassign $currents first last
    expr {[pass_vsg $last $is 0.0 $n $ut] - [pass_vsg $first $is 0.0 $n $ut]}
}

proc log_spread_for {n currents ut log_is} {
    spread_for $n [expr {exp($log_is)}] $currents $ut
}

# is and vt from the lightest and heaviest load at a given n, then the middle load's error
proc pass_through {n points ut} {
    lassign $points light middle heavy
    lassign $light i_light v_light
    lassign $middle i_middle v_middle
    lassign $heavy i_heavy v_heavy
    set spread [expr {$v_heavy - $v_light}]
    set log_is [bisect [list log_spread_for $n [list $i_light $i_heavy] $ut] \
        [expr {log(1e-9)}] [expr {log(1.0)}] $spread]
    set is [expr {exp($log_is)}]
    set vt [expr {$v_light - [pass_vsg $i_light $is 0.0 $n $ut]}]
    set miss [expr {[pass_vsg $i_middle $is $vt $n $ut] - $v_middle}]
    list $is $vt $miss
}

proc pass_miss {points ut n} {
    if {[catch {pass_through $n $points $ut} result]} {
        return 1e9
    }
    expr {abs([lindex $result 2])}
}

proc fit_pass {log ut} {
    global pass_loads vout_nominal
    set points {}
    foreach {name current} $pass_loads {
        set vsg [expr {[positive_figure $log vsg_${name}_mv] / 1e3}]
        set vin [expr {([positive_figure $log vg_${name}_mv] / 1e3) + $vsg}]
        lappend points [list $current $vsg [expr {$vin - $vout_nominal}]]
    }
    set vsd [lindex $points 1 2]
    set gds [expr {[positive_figure $log gds_1m_us] * 1e-6}]
    set lambda [expr {$gds / (1e-3 - $gds * $vsd)}]
    if {$lambda < 0.0} {
        error "[dict get $log path] gives an output conductance that no positive lambda explains"
    }

    set saturated {}
    set previous 0.0
    foreach point $points {
        lassign $point current vsg vsd
        if {$vsg <= $previous} {
            error "[dict get $log path] gives a gate drive that does not rise with the load"
        }
        set previous $vsg
        lappend saturated [list [expr {$current / (1.0 + $lambda * $vsd)}] $vsg]
    }

    # n from the middle load; a miss of more than 5 mV means the law does not fit the device
    set n [golden [list pass_miss $saturated $ut] 0.8 3.0]
    lassign [pass_through $n $saturated $ut] is vt miss
    if {abs($miss) > 5e-3} {
        error "the pass law misses the gate drive at 1 mA by [format %.1f [expr {$miss * 1e3}]] mV"
    }

    # gate capacitance from the lightest and heaviest loads
    set s_light [logistic [expr {([lindex $points 0 1] - $vt) / (2.0 * $n * $ut)}]]
    set s_heavy [logistic [expr {([lindex $points 2 1] - $vt) / (2.0 * $n * $ut)}]]
    set c_light [expr {[positive_figure $log cgg_12u_pf] * 1e-12}]
    set c_heavy [expr {[positive_figure $log cgg_5m_pf] * 1e-12}]
    set c_on [expr {($c_heavy * (1.0 - $s_light) - $c_light * (1.0 - $s_heavy)) / ($s_heavy - $s_light)}]
    set c_off [expr {($c_light * $s_heavy - $c_heavy * $s_light) / ($s_heavy - $s_light)}]

    dict create is_pass $is vt_pass $vt n_pass $n lambda_pass $lambda \
        c_pass_off [expr {max($c_off, 0.0)}] c_pass_on [expr {max($c_on, 0.0)}] \
        vin [lindex $points 1 2] vin_supply [expr {[lindex $points 1 2] + $vout_nominal}] \
        vsg_light [lindex $points 0 1] vsg_full [lindex $points 2 1]
}

# Small-signal figures of the law at a pass current
proc pass_point {pass current vsd ut} {
    dict with pass {}
    set forward [expr {$current / (1.0 + $lambda_pass * $vsd)}]
    set vsg [pass_vsg $forward $is_pass $vt_pass $n_pass $ut]
    set x [expr {($vsg - $vt_pass) / (2.0 * $n_pass * $ut)}]
    set gm [expr {$is_pass * 2.0 * [softplus $x] * [logistic $x] / (2.0 * $n_pass * $ut)
        * (1.0 + $lambda_pass * $vsd)}]
    set gds [expr {$forward * $lambda_pass}]
    set cgg [expr {$c_pass_off + ($c_pass_on - $c_pass_off) * [logistic $x]}]
    dict create vsg $vsg gm $gm gds $gds cgg $cgg
}

# TAIL
proc copy_current {pass_current i_copy_max} {
    global copy_ratio copy_sharpness
    set sense [expr {$pass_current / $copy_ratio}]
    expr {$sense * $i_copy_max / (($sense ** $copy_sharpness + $i_copy_max ** $copy_sharpness)
        ** (1.0 / $copy_sharpness))}
}

# LOOP
# Return ratio at the break between the driver and the gate, over the amplifier's gm.
# The gate side loads the break with the pass device and Cm, the driver side with c_gate.
proc unit_return_ratio {frequency point} {
    global pi
    dict with point {}
    set s [list 0.0 [expr {2.0 * $pi * $frequency}]]
    set one {1.0 0.0}
    set numerator [c_sub [c_mul $s [list $cm 0.0]] [list $gm_pass 0.0]]
    set denominator [c_add [c_mul $s [list [expr {$c_load + $cm}] 0.0]] [list $g_out 0.0]]
    set h [c_div $numerator $denominator]
    set feedback [c_div [list $ratio 0.0] [c_add $one [c_mul $s [list [expr {$c_fb * $r_fb}] 0.0]]]]
    set mirror [c_div $one [c_add $one [c_mul $s [list [expr {$c_mirror / $g_mirror}] 0.0]]]]
    set admittance [c_add [list $g_driver 0.0] [c_mul $s [list [expr {$c_gate + $c_pass + $cm}] 0.0]]]
    set admittance [c_sub $admittance [c_mul $s [c_mul [list $cm 0.0] $h]]]
    set t [c_div [c_mul [c_mul $feedback $h] $mirror] $admittance]
    list [expr {-[lindex $t 0]}] [expr {-[lindex $t 1]}]
}

# gm that puts the crossover at ugf, and the margin there
proc crossing {point ugf} {
    global pi
    lassign [unit_return_ratio $ugf $point] re im
    set phase [expr {atan2($im, $re) * 180.0 / $pi}]
    if {$phase > 0.0} {
        set phase [expr {$phase - 360.0}]
    }
    list [expr {1.0 / hypot($re, $im)}] [expr {180.0 + $phase}]
}

proc margin_miss {points c_gate c_fb} {
    set sum 0.0
    foreach point $points {
        dict set point c_gate $c_gate
        dict set point c_fb $c_fb
        lassign [crossing $point [dict get $point ugf]] gm pm
        set sum [expr {$sum + ($pm - [dict get $point pm]) ** 2}]
    }
    return $sum
}

proc margin_miss_gate {points c_fb c_gate} {
    margin_miss $points $c_gate $c_fb
}

proc best_gate {points c_fb} {
    golden [list margin_miss_gate $points $c_fb] 0.0 5e-12 60
}

proc margin_miss_feedback {points c_fb} {
    margin_miss $points [best_gate $points $c_fb] $c_fb
}

proc pair_gm {tail n spec ut} {
    expr {$tail / ($n * $ut * (1.0 + sqrt(1.0 + 2.0 * $tail / $spec)))}
}

# ln n from the least squares of ln gm over the loads, at a given specific current
proc pair_slope {targets spec ut} {
    set sum 0.0
    foreach {tail gm} $targets {
        set sum [expr {$sum + log([pair_gm $tail 1.0 $spec $ut] / $gm)}]
    }
    expr {exp($sum / ([llength $targets] / 2))}
}

proc pair_miss {targets ut log_spec} {
    set spec [expr {exp($log_spec)}]
    set n [pair_slope $targets $spec $ut]
    set sum 0.0
    foreach {tail gm} $targets {
        set sum [expr {$sum + log([pair_gm $tail $n $spec $ut] / $gm) ** 2}]
    }
    return $sum
}

proc fit_loop {logs pass divider i_unit ut} {
    global loop_loads vout_nominal load_capacitance compensation early_voltage tail_units copy_cap_units \
        mirror_capacitance
    set i_tail0 [expr {$tail_units * $i_unit}]
    set i_copy_max [expr {$copy_cap_units * $i_unit}]
    set r_div [dict get $divider r_div]
    set ratio [dict get $divider ratio]
    set vsd [dict get $pass vin]
    set supply [dict get $pass vin_supply]

    set points {}
    foreach {name load} $loop_loads {
        set log [dict get $logs loop_$name]
        set pass_current [expr {$load + $vout_nominal / $r_div}]
        set device [pass_point $pass $pass_current $vsd $ut]
        set tail [expr {$i_tail0 + [copy_current $pass_current $i_copy_max]}]
        lappend points [dict create load $load tail $tail \
            ugf [expr {[positive_figure $log ugf_khz] * 1e3}] pm [figure $log pm_deg] \
            cm $compensation gm_pass [dict get $device gm] \
            g_out [expr {[dict get $device gds] + 1.0 / $r_div}] c_load $load_capacitance \
            ratio $ratio r_fb [expr {$r_div * $ratio * (1.0 - $ratio)}] \
            g_driver [expr {$tail / $early_voltage}] c_pass [dict get $device cgg] \
            c_mirror $mirror_capacitance c_gate 0.0 c_fb 0.0]
    }

    # The mirror pole follows the pair's slope factor, so the margins and the pair's law are fitted
    # twice, the second time with the first pass's slope factor.
    set n 1.4
    for {set pass_number 0} {$pass_number < 2} {incr pass_number} {
        set scaled {}
        foreach point $points {
            dict set point g_mirror [expr {0.5 * [dict get $point tail] / ($n * $ut)}]
            lappend scaled $point
        }

        # driver-side capacitance and the feedback node's capacitance from the three margins
        set c_fb [golden [list margin_miss_feedback $scaled] 0.0 5e-12 60]
        set c_gate [best_gate $scaled $c_fb]

        # the pair's slope factor and specific current from the three crossovers
        set targets {}
        set margins {}
        foreach point $scaled {
            dict set point c_gate $c_gate
            dict set point c_fb $c_fb
            lassign [crossing $point [dict get $point ugf]] gm pm
            lappend targets [dict get $point tail] [expr {$gm / (1.0 + $supply / (2.0 * $early_voltage))}]
            lappend margins [list [dict get $point load] [dict get $point pm] $pm]
        }
        set log_spec [golden [list pair_miss $targets $ut] [expr {log(1e-9)}] [expr {log(1e-2)}]]
        set spec [expr {exp($log_spec)}]
        set n [pair_slope $targets $spec $ut]
    }

    set crossovers {}
    foreach {tail gm} $targets point $points {
        lappend crossovers [list [dict get $point load] $gm [pair_gm $tail $n $spec $ut]]
    }
    dict create i_tail0 $i_tail0 i_copy_max $i_copy_max c_gate $c_gate c_fb $c_fb \
        c_mirror $mirror_capacitance va_ea $early_voltage n_ea $n i_spec_ea $spec \
        margins $margins crossovers $crossovers
}

# BOOST
# The boost bench's 100 mV ramp in 100 ns through CB into the exponential detector, integrated in
# time. Returns the decay to a tenth of the peak after the ramp, and the detector current above the
# dead band integrated over 2 us, for the sink (direction -1) or the source (direction 1).
proc boost_ramp {direction i_detector tau dead} {
    global coupling boost_ramp_v boost_ramp_s
    set v_detector [expr {$tau * 1e6}]
    set slope [expr {$direction * $boost_ramp_v / $boost_ramp_s}]
    set rest [expr {max($i_detector - $dead, 0.0)}]
    set vx 0.0
    set time 0.0
    set charge 0.0
    set peak 0.0
    set samples {}
    while {$time < 2e-6} {
        set side [expr {$i_detector * exp($direction * $vx / $v_detector)}]
        set other [expr {$i_detector * exp(-$direction * $vx / $v_detector)}]
        set coupled [expr {$direction * ($side - $other)}]
        set output [expr {max($side - $dead, 0.0) - $rest}]
        set drive [expr {$time < $boost_ramp_s ? $slope : 0.0}]
        set step [expr {min(0.5e-9, 0.05 * $v_detector * $coupling / (abs($coupled) + 1e-12))}]
        if {$time < $boost_ramp_s && $time + $step > $boost_ramp_s} {
            set step [expr {$boost_ramp_s - $time}]
        }

        # midpoint step
        set half [expr {$vx + 0.5 * $step * ($drive - $coupled / $coupling)}]
        set side_half [expr {$i_detector * exp($direction * $half / $v_detector)}]
        set other_half [expr {$i_detector * exp(-$direction * $half / $v_detector)}]
        set vx [expr {$vx + $step * ($drive - $direction * ($side_half - $other_half) / $coupling)}]

        set charge [expr {$charge + $output * $step}]
        lappend samples $time $output
        if {$output > $peak && $time < 1e-6} {
            set peak $output
        }
        set time [expr {$time + $step}]
    }

    # last fall through a tenth of the peak, as the bench measures it
    set decay 0.0
    set previous_time 0.0
    set previous_output 0.0
    set level [expr {0.1 * $peak}]
    foreach {time output} $samples {
        if {$time > 0.0 && $previous_output >= $level && $output < $level} {
            set decay [expr {$previous_time + ($time - $previous_time)
                * ($previous_output - $level) / ($previous_output - $output) - $boost_ramp_s}]
        }
        set previous_time $time
        set previous_output $output
    }
    list $decay $charge $peak
}

proc boost_decay {i_detector dead log_tau} {
    lindex [boost_ramp -1 $i_detector [expr {exp($log_tau)}] $dead] 0
}

proc boost_shortening {i_detector dead log_tau} {
    expr {-[boost_decay $i_detector $dead $log_tau]}
}

proc fit_boost {log i_unit} {
    global boost_ramp_v sink_dead_units source_dead_units guard_units detector_units
    set i_detector [expr {$detector_units * $i_unit}]
    set dead_down [expr {$sink_dead_units * $i_unit}]
    set dead_up [expr {$source_dead_units * $i_unit}]
    set common [dict create i_detector $i_detector i_dead_down $dead_down i_dead_up $dead_up \
        i_guard_down [expr {$guard_units * $i_unit}] i_guard_up [expr {$guard_units * $i_unit}] \
        i_idle [expr {[figure $log idle_na] * 1e-9}]]

    # A boost that couples under 0.05 pF each way (the design's gains are 11 and 26 pF) answers no
    # edge, so its gains are zero and its decay, measured on nothing, is not fitted.
    if {max([figure $log qgain_dn_pf], [figure $log qgain_up_pf]) < 0.05} {
        return [dict merge $common [dict create tau_boost 50e-9 gain_down 0.0 gain_up 0.0]]
    }
    set decay [expr {[positive_figure $log decay_ns] * 1e-9}]

    # A slow detector lowers the peak into the dead band, so the decay time rises with tau only up to
    # its longest value, and tau is sought below that.
    set longest [golden [list boost_shortening $i_detector $dead_down] [expr {log(0.5e-9)}] \
        [expr {log(500e-9)}] 20]
    if {[catch {bisect [list boost_decay $i_detector $dead_down] [expr {log(0.5e-9)}] $longest \
            $decay 30} log_tau]} {
        error "no decay time constant gives the [format %.1f [expr {$decay * 1e9}]] ns of [dict get $log path]"
    }
    set tau [expr {exp($log_tau)}]

    set gains {}
    foreach {name figure direction dead} [list gain_down qgain_dn_pf -1 $dead_down gain_up qgain_up_pf 1 $dead_up] {
        set charge [lindex [boost_ramp $direction $i_detector $tau $dead] 1]
        if {$charge <= 0.0} {
            error "the detector current of the ramp stays inside the dead band of $name"
        }
        lappend gains $name [expr {[positive_figure $log $figure] * 1e-12 * $boost_ramp_v / $charge}]
    }
    dict merge $common [dict create tau_boost $tau {*}$gains]
}

# QUIESCENT CURRENT
# The pair and the driver draw twice the tail from VIN, the divider is fed through the pass device
proc fit_quiescent {log loop divider} {
    global vout_nominal
    set r_div [dict get $divider r_div]
    set pass_current [expr {10e-6 + $vout_nominal / $r_div}]
    set tail [expr {[dict get $loop i_tail0] + [copy_current $pass_current [dict get $loop i_copy_max]]}]
    set iq0 [expr {[positive_figure $log iq_ua] * 1e-6 - $vout_nominal / $r_div - 2.0 * $tail}]
    if {$iq0 < 0.0} {
        error "[dict get $log path] gives less quiescent current than the divider and the amplifier draw"
    }
    return $iq0
}

# WHOLE FIT
proc fit {paths} {
    set needed {pass divider bias boost iq loop_10u loop_1m loop_5m}
    foreach key [dict keys $paths] {
        if {$key ni $needed} {
            error "unknown input $key (inputs: [join $needed {, }])"
        }
    }
    set logs [dict create]
    foreach key $needed {
        if {![dict exists $paths $key]} {
            error "no log given for $key"
        }
        dict set logs $key [read_log [dict get $paths $key]]
    }
    set celsius [corner_temperature $logs]
    set ut [thermal_voltage $celsius]

    set i_unit [expr {[positive_figure [dict get $logs bias] ibias_na] * 1e-9}]
    set divider_log [dict get $logs divider]
    set divider [dict create r_div [expr {[positive_figure $divider_log r_total_kohm] * 1e3}] \
        ratio [positive_figure $divider_log ratio]]
    if {[dict get $divider ratio] >= 1.0} {
        error "[dict get $divider_log path] gives a divider ratio of [dict get $divider ratio]"
    }
    set pass [fit_pass [dict get $logs pass] $ut]
    set loop [fit_loop $logs $pass $divider $i_unit $ut]
    set boost [fit_boost [dict get $logs boost] $i_unit]
    set iq0 [fit_quiescent [dict get $logs iq] $loop $divider]

    set parameters [dict create]
    foreach name {i_tail0 i_copy_max n_ea i_spec_ea va_ea c_gate c_mirror c_fb} {
        dict set parameters $name [dict get $loop $name]
    }
    foreach name {is_pass vt_pass n_pass lambda_pass c_pass_off c_pass_on} {
        dict set parameters $name [dict get $pass $name]
    }
    dict set parameters ratio [dict get $divider ratio]
    dict set parameters r_div [dict get $divider r_div]
    foreach name {i_detector tau_boost gain_down gain_up i_dead_down i_dead_up i_guard_down i_guard_up i_idle} {
        dict set parameters $name [dict get $boost $name]
    }
    dict set parameters vsg_light [dict get $pass vsg_light]
    dict set parameters vsg_full [dict get $pass vsg_full]
    dict set parameters iq0 $iq0
    dict set parameters vin_q [dict get $pass vin_supply]

    dict create parameters $parameters celsius $celsius pass $pass loop $loop
}

# INCLUDE FILE
proc write_parameters {result path} {
    set lines [list "* Parameter set of model/ldo.va, written by model/fit.tcl from block benches at\
        [format %g [dict get $result celsius]] C"]
    foreach entry [dict get $result loop margins] {
        lassign $entry load bench model
        lappend lines [format "* phase margin at %g A load: bench %.2f deg, fitted loop %.2f deg" \
            $load $bench $model]
    }
    foreach entry [dict get $result loop crossovers] {
        lassign $entry load needed fitted
        lappend lines [format "* amplifier gm at %g A load: %.4g S for the crossover, pair law %.4g S" \
            $load $needed $fitted]
    }
    lappend lines ".model ldo_fit mekvo_ldo"
    dict for {name value} [dict get $result parameters] {
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# COMMAND LINE
# tclsh model/fit.tcl OUTPUT KEY=LOG ..., with at least one log each for pass, divider, bias, boost,
# iq, loop_10u, loop_1m and loop_5m
proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh model/fit.tcl OUTPUT KEY=LOG ..."
    }
    set output [lindex $arguments 0]
    file delete $output
    set paths [dict create]
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $argument -> key path]} {
            error "argument '$argument' is not KEY=LOG"
        }
        dict lappend paths $key $path
    }
    write_parameters [fit $paths] $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts "fit: no parameters, $message"
        exit 1
    }
}
