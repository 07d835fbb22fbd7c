# Reason lines must never contain " = ", or signoff would read them as figures
proc give_up {reason} {
    puts "loop_margin: no figure, $reason"
    exit 1
}

# COMPLEX ARITHMETIC
source [file join [file dirname [file normalize [info script]]] complex.tcl]

# INPUT FILE
# A band loop (--band) has |T| under 1 at the lowest frequency, because another loop holds the
# node at low frequency, and above 1 over a band. Its crossover is the last one downward, and its
# phase may lead before it.
set band 0
if {[lindex $argv 0] eq "--band"} {
    set band 1
    set argv [lrange $argv 1 end]
    set argc [llength $argv]
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) tian.txt]
} elseif {$argc > 0} {
    set path [lindex $argv 0]
} else {
    give_up "SIGNOFF_DIR is not set and no file was given"
}
if {![file readable $path]} {
    give_up "cannot read $path (the bench writes it only when its operating point passes)"
}
set channel [open $path r]
set lines [split [read $channel] "\n"]
close $channel

# PARSE
# wrdata writes each complex vector as a real and an imaginary column
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set header_seen 0
set rows {}
set line_number 0
foreach line $lines {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {!$header_seen} {
        if {$fields ne {frequency va va vb vb ib ib}} {
            give_up "line $line_number of $path is not the header 'frequency va va vb vb ib ib'"
        }
        set header_seen 1
        continue
    }
    if {[llength $fields] != 7} {
        give_up "line $line_number of $path has [llength $fields] columns instead of 7"
    }
    foreach field $fields {
        if {![regexp $number_pattern $field]} {
            give_up "line $line_number of $path has a field that is not a number"
        }
    }
    set frequency [lindex $fields 0]
    if {$frequency <= 0.0} {
        give_up "line $line_number of $path has a frequency that is not positive"
    }
    if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
        give_up "line $line_number of $path does not rise in frequency"
    }
    lappend rows $fields
}
if {!$header_seen} {
    give_up "$path is empty"
}
if {[llength $rows] < 2} {
    give_up "$path holds fewer than two frequencies"
}

# RETURN RATIO
# T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -va/vb, Ti = (1 - ib)/ib
set frequencies {}
set log_frequencies {}
set magnitudes_db {}
set raw_phases {}
set one {1.0 0.0}
foreach row $rows {
    lassign $row frequency va_re va_im vb_re vb_im ib_re ib_im
    if {[catch {
        set tv [c_div [list [expr {-$va_re}] [expr {-$va_im}]] [list $vb_re $vb_im]]
        set ti [c_div [c_sub $one [list $ib_re $ib_im]] [list $ib_re $ib_im]]
        set t [c_div [c_sub [c_mul $tv $ti] $one] [c_add [c_add $tv $ti] {2.0 0.0}]]
    }]} {
        give_up "the probe data at [format %g $frequency] Hz give no return ratio"
    }
    lassign $t t_re t_im
    set magnitude [expr {hypot($t_re, $t_im)}]
    if {$magnitude == 0.0} {
        give_up "the return ratio is zero at [format %g $frequency] Hz"
    }
    lappend frequencies [expr {double($frequency)}]
    lappend log_frequencies [expr {log10($frequency)}]
    lappend magnitudes_db [expr {20.0 * log10($magnitude)}]
    lappend raw_phases [expr {atan2($t_im, $t_re) * 180.0 / acos(-1.0)}]
}

# PHASE UNWRAP FROM THE LOWEST FREQUENCY
set phases [list [lindex $raw_phases 0]]
foreach previous [lrange $raw_phases 0 end-1] current [lrange $raw_phases 1 end] {
    set step [expr {$current - $previous}]
    set step [expr {$step - 360.0 * round($step / 360.0)}]
    lappend phases [expr {[lindex $phases end] + $step}]
}

# TABLE
# With LOOP_TABLE set, |T| and the unwrapped phase are written there for the datasheet's curve
if {[info exists env(LOOP_TABLE)] && $env(LOOP_TABLE) ne ""} {
    set channel [open $env(LOOP_TABLE) w]
    puts $channel "# frequency_hz magnitude_db phase_deg"
    foreach frequency $frequencies magnitude $magnitudes_db phase $phases {
        puts $channel [format "%.6e %.4f %.4f" $frequency $magnitude $phase]
    }
    close $channel
}

# GAIN CROSSOVER
set last [expr {[llength $frequencies] - 1}]
set crossing -1
if {$band} {
    if {[lindex $magnitudes_db 0] > 0.0} {
        give_up "|T| is above 1 at the lowest frequency, which a band loop is not"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {[lindex $magnitudes_db $index] > 0.0 && [lindex $magnitudes_db [expr {$index + 1}]] <= 0.0} {
            set crossing $index
        }
    }
    if {$crossing < 0} {
        give_up "|T| never rises above 1, so the band loop has no crossover"
    }
} else {
    if {[lindex $magnitudes_db 0] <= 0.0} {
        give_up "|T| is not above 1 at the lowest frequency, so the crossover is at the first point"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {[lindex $magnitudes_db [expr {$index + 1}]] <= 0.0} {
            set crossing $index
            break
        }
    }
    if {$crossing < 0} {
        give_up "|T| stays above 1 over the whole sweep"
    }
}
set next [expr {$crossing + 1}]
set fraction [expr {[lindex $magnitudes_db $crossing] /
    ([lindex $magnitudes_db $crossing] - [lindex $magnitudes_db $next])}]
set log_ugf [expr {[lindex $log_frequencies $crossing] +
    $fraction * ([lindex $log_frequencies $next] - [lindex $log_frequencies $crossing])}]
set phase_at_ugf [expr {[lindex $phases $crossing] +
    $fraction * ([lindex $phases $next] - [lindex $phases $crossing])}]

# SIGN AND DIRECTION OF THE PHASE
# A lag-lead may recover some phase, so only a rise above the start counts, with
# 5 degrees of slack for noise. A rise means right-half-plane poles in T.
set start_phase [lindex $phases 0]
set phase_problem ""
if {abs($start_phase) > 20.0} {
    set phase_problem "the phase of T starts at [format %.1f $start_phase] degrees, not near 0"
} elseif {$phase_at_ugf >= $start_phase} {
    set phase_problem "the phase of T does not fall before the crossover"
} elseif {!$band} {
    foreach phase [lrange $phases 0 $next] frequency [lrange $frequencies 0 $next] {
        if {$phase > $start_phase + 5.0} {
            set phase_problem "the phase of T rises to [format %.1f $phase] degrees at [format %g $frequency] Hz before the crossover"
            break
        }
    }
}

# MAGNITUDE AT 1 KHZ
set t1k_db ""
set log_1k 3.0
for {set index 0} {$index < $last} {incr index} {
    set low [lindex $log_frequencies $index]
    set high [lindex $log_frequencies [expr {$index + 1}]]
    if {$low <= $log_1k && $log_1k <= $high} {
        set fraction [expr {($log_1k - $low) / ($high - $low)}]
        set t1k_db [expr {[lindex $magnitudes_db $index] +
            $fraction * ([lindex $magnitudes_db [expr {$index + 1}]] - [lindex $magnitudes_db $index])}]
        break
    }
}

# PHASE CROSSOVER
set gm_db ""
for {set index 0} {$index < $last} {incr index} {
    set before [lindex $phases $index]
    set after [lindex $phases [expr {$index + 1}]]
    if {$before > -180.0 && $after <= -180.0} {
        set fraction [expr {($before + 180.0) / ($before - $after)}]
        set magnitude_db [expr {[lindex $magnitudes_db $index] +
            $fraction * ([lindex $magnitudes_db [expr {$index + 1}]] - [lindex $magnitudes_db $index])}]
        set gm_db [expr {-$magnitude_db}]
        break
    }
}

# REPORT
if {$phase_problem eq ""} {
    puts [format "pm_deg = %.2f" [expr {180.0 + $phase_at_ugf}]]
} else {
    puts "loop_margin: no phase margin, $phase_problem"
}
puts [format "ugf_khz = %.4f" [expr {pow(10.0, $log_ugf) / 1e3}]]
if {$t1k_db ne ""} {
    puts [format "t1k_db = %.2f" $t1k_db]
} else {
    puts "loop_margin: 1 kHz lies outside the sweep, no t1k_db"
}
if {$phase_problem eq "" && $gm_db ne ""} {
    puts [format "gm_db = %.2f" $gm_db]
}
if {$phase_problem ne ""} {
    exit 1
}
