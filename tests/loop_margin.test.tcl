source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root bench loop_margin.tcl]

# The script must read the file named on its command line
unset -nocomplain env(SIGNOFF_DIR)

proc run_script {args} {
    global script
    run_command [info nameofexecutable] $script {*}$args
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc has_figure {output} {
    regexp -line { = } $output
}

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SYNTHETIC PROBE DATA
# Each point of T is split back into probe readings through a driver of gain
# a = T (1 + r) and a source-to-load impedance ratio r, which gives
# Tv = a + r and Ti = (a + 1)/r, and the double-injection form returns T exactly.
proc tian_rows {transfer} {
    set r 0.5
    set text "frequency va va vb vb ib ib\n"
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {1e-2 * pow(10.0, $step / 40.0)}]
        lassign [{*}$transfer $frequency] t_re t_im
        set a_re [expr {$t_re * (1.0 + $r)}]
        set a_im [expr {$t_im * (1.0 + $r)}]
        # vb = 1/(1 + Tv), va = vb - 1
        set denominator_re [expr {1.0 + $a_re + $r}]
        set denominator_im $a_im
        set scale [expr {$denominator_re ** 2 + $denominator_im ** 2}]
        set vb_re [expr {$denominator_re / $scale}]
        set vb_im [expr {-$denominator_im / $scale}]
        # ib = 1/(1 + Ti) = r/(r + a + 1)
        set denominator_re [expr {$r + $a_re + 1.0}]
        set scale [expr {$denominator_re ** 2 + $a_im ** 2}]
        set ib_re [expr {$r * $denominator_re / $scale}]
        set ib_im [expr {-$r * $a_im / $scale}]
        append text [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e\n" $frequency \
            [expr {$vb_re - 1.0}] $vb_im $vb_re $vb_im $ib_re $ib_im]
    }
    return $text
}

# A0 over the product of (1 + s/p) as {re im}
proc pole_product {gain poles frequency} {
    set re $gain
    set im 0.0
    foreach pole $poles {
        set x [expr {$frequency / $pole}]
        set scale [expr {1.0 + $x * $x}]
        lassign [list [expr {($re + $im * $x) / $scale}] [expr {($im - $re * $x) / $scale}]] re im
    }
    list $re $im
}

proc two_pole {frequency} {
    pole_product 1000.0 {100.0 1e5} $frequency
}

proc three_equal_poles {frequency} {
    pole_product 4.0 {1e3 1e3 1e3} $frequency
}

proc inverted_two_pole {frequency} {
    lassign [two_pole $frequency] re im
    list [expr {-$re}] [expr {-$im}]
}

# right-half-plane pole at 100 Hz, the phase rises from 0
proc unstable_pole {frequency} {
    set x [expr {$frequency / 100.0}]
    set scale [expr {1.0 + $x * $x}]
    lassign [pole_product 1000.0 {1e5} $frequency] re im
    list [expr {($re - $im * $x) / $scale}] [expr {($im + $re * $x) / $scale}]
}

proc flat_gain {gain frequency} {
    list $gain 0.0
}

# 0.5 (1 + jf/1 kHz) / (1 + jf/100 kHz)^2: under 1 at low frequency, above it over a band
proc band_pass {frequency} {
    set x [expr {$frequency / 1e3}]
    set re 0.5
    set im [expr {0.5 * $x}]
    set y [expr {$frequency / 1e5}]
    foreach pole {1 2} {
        set scale [expr {1.0 + $y * $y}]
        lassign [list [expr {($re + $im * $y) / $scale}] [expr {($im - $re * $y) / $scale}]] re im
    }
    list $re $im
}

# TWO POLES
# A0 1000, 100 Hz and 100 kHz: y = fc/f2 solves y^2 (1 + y^2) = 1, so
# fc = 78.615 kHz, pm = 90 + atan(f1/fc) - atan(y) = 51.90 degrees,
# and |T(1 kHz)| = 1000/sqrt(101) = 39.96 dB
lassign [run_script [write_file two_pole.txt [tian_rows two_pole]]] code output
set pm [figure $output pm_deg]
set ugf [figure $output ugf_khz]
set t1k [figure $output t1k_db]
check two_pole_pm {$code == 0 && $pm ne "" && abs($pm - 51.90) <= 0.5} {exit $code, pm_deg '$pm'}
check two_pole_ugf {$ugf ne "" && abs($ugf / 78.615 - 1.0) <= 0.02} {ugf_khz '$ugf'}
check two_pole_t1k {$t1k ne "" && abs($t1k - 39.96) <= 0.05} {t1k_db '$t1k'}
check two_pole_no_gm {[figure $output gm_db] eq ""} {gm_db printed for a two-pole loop}

# TABLE FOR THE CURVE
# The same loop written out: 60 dB and 0 deg at the lowest point, and at 1 kHz 39.96 dB with
# -atan(10) - atan(0.01) = -84.86 deg
set table [file join $work two_pole_table.txt]
set env(LOOP_TABLE) $table
lassign [run_script [write_file two_pole_table.txt [tian_rows two_pole]]] code output
unset env(LOOP_TABLE)
set rows {}
foreach line [split [read_file $table] "\n"] {
    if {[regexp {^([0-9.e+-]+) ([0-9.e+-]+) ([0-9.e+-]+)$} $line -> frequency magnitude phase]} {
        lappend rows [list $frequency $magnitude $phase]
    }
}
set first [lindex $rows 0]
set at_1k [lindex $rows 200]
check table_rows {$code == 0 && [llength $rows] == 401} {exit $code, [llength $rows] rows}
check table_low_end {abs([lindex $first 1] - 60.0) <= 0.01 && abs([lindex $first 2]) <= 0.1} {first row $first}
check table_at_1k {abs([lindex $at_1k 0] - 1e3) <= 1e-6 * 1e3 && abs([lindex $at_1k 1] - 39.96) <= 0.02
    && abs([lindex $at_1k 2] + 84.86) <= 0.05} {row at 1 kHz $at_1k}

# THREE EQUAL POLES
# A0 4 at 1 kHz each: |T| = 1 where 1 + x^2 = 4^(2/3), x = 1.2328, so
# pm = 180 - 3 atan(x) = 27.14 degrees; the phase is -180 at x = sqrt(3),
# where |T| = 4/8, so gm = 6.02 dB
lassign [run_script [write_file three_pole.txt [tian_rows three_equal_poles]]] code output
set pm [figure $output pm_deg]
set ugf [figure $output ugf_khz]
set gm [figure $output gm_db]
check three_pole_pm {$code == 0 && $pm ne "" && abs($pm - 27.14) <= 0.5} {exit $code, pm_deg '$pm'}
check three_pole_ugf {$ugf ne "" && abs($ugf / 1.2328 - 1.0) <= 0.02} {ugf_khz '$ugf'}
check three_pole_gm {$gm ne "" && abs($gm - 6.02) <= 0.1} {gm_db '$gm'}

# WRONG SIGN AND RISING PHASE
lassign [run_script [write_file inverted.txt [tian_rows inverted_two_pole]]] code output
check positive_feedback {$code != 0 && [figure $output pm_deg] eq "" && [figure $output gm_db] eq ""} {exit $code, output '$output'}

lassign [run_script [write_file rhp_pole.txt [tian_rows unstable_pole]]] code output
check rising_phase {$code != 0 && [figure $output pm_deg] eq ""} {exit $code, output '$output'}

# NO CROSSOVER
lassign [run_script [write_file above_one.txt [tian_rows {flat_gain 10.0}]]] code output
check no_crossover {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

lassign [run_script [write_file below_one.txt [tian_rows {flat_gain 0.5}]]] code output
check crossover_at_first_point {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

# BAND LOOP
# Past 1 kHz |T| = 0.5 (f/1 kHz) / (1 + y^2) with y = f/100 kHz, so it crosses down where
# y^2 - 50 y + 1 = 0, y = 49.98, at 4.998 MHz, where the phase is atan(4998) - 2 atan(49.98) = -87.72
# degrees: pm = 92.28 degrees, and the phase never reaches -180.
lassign [run_script --band [write_file band.txt [tian_rows band_pass]]] code output
set pm [figure $output pm_deg]
set ugf [figure $output ugf_khz]
check band_pm {$code == 0 && $pm ne "" && abs($pm - 92.28) <= 0.5} {exit $code, pm_deg '$pm'}
check band_ugf {$ugf ne "" && abs($ugf / 4998.0 - 1.0) <= 0.02} {ugf_khz '$ugf'}
check band_no_gm {[figure $output gm_db] eq ""} {gm_db printed for a loop whose phase stays above -180}

lassign [run_script [write_file band_plain.txt [tian_rows band_pass]]] code output
check band_needs_option {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

lassign [run_script --band [write_file band_two_pole.txt [tian_rows two_pole]]] code output
check band_refuses_high_start {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

lassign [run_script --band [write_file band_flat.txt [tian_rows {flat_gain 0.5}]]] code output
check band_no_crossover {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

# BROKEN FILES
set good [tian_rows two_pole]
set good_lines [split [string trimright $good "\n"] "\n"]

lassign [run_script [file join $work absent.txt]] code output
check missing_file {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

lassign [run_script [write_file empty.txt ""]] code output
check empty_file {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

set text [join [lreplace $good_lines 0 0 "frequency va vb ib"] "\n"]
lassign [run_script [write_file header.txt $text]] code output
check garbled_header {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

set row [lreplace [lindex $good_lines 200] 3 3 nan]
set text [join [lreplace $good_lines 200 200 $row] "\n"]
lassign [run_script [write_file nan.txt $text]] code output
check non_numeric_field {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

set row [lrange [lindex $good_lines 200] 0 5]
set text [join [lreplace $good_lines 200 200 $row] "\n"]
lassign [run_script [write_file short.txt $text]] code output
check short_row {$code != 0 && ![has_figure $output]} {exit $code, output '$output'}

# NGSPICE, KNOWN LOOP
# tests/cases/loop_known/loop_known.sp derives pm = 51.90 degrees at 78.6 kHz
set spice_dir [file join $work ngspice]
file mkdir $spice_dir
file copy [file join $root tests cases loop_known loop_known.sp] $spice_dir
if {[auto_execok ngspice] eq ""} {
    puts "FAIL ngspice_known_loop: ngspice is not on the PATH"
} else {
    set here [pwd]
    cd $spice_dir
    set status [catch {exec ngspice -b loop_known.sp >& ngspice.log}]
    cd $here
    set env(SIGNOFF_DIR) $spice_dir
    lassign [run_script] code output
    unset env(SIGNOFF_DIR)
    set pm [figure $output pm_deg]
    set ugf [figure $output ugf_khz]
    check ngspice_known_loop {$status == 0 && $code == 0 && $pm ne "" && abs($pm - 51.90) <= 1.0} {ngspice status $status, exit $code, output '$output'}
    check ngspice_known_ugf {$ugf ne "" && abs($ugf / 78.615 - 1.0) <= 0.02} {ugf_khz '$ugf'}
}

file delete -force $work
