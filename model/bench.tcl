# Reason lines must never contain " = ", or signoff would read them as figures
set root [pwd]

# signoff's netlist holds the drawn core alone, so the cells that stay schematic are added
set schematic_cells {ldo_bias ldo_boost ldo_pass ldo_divider}

proc give_up {reason} {
    puts "model: no figure, $reason"
    exit 1
}

# AGREEMENT
proc deviation_pct {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors]} {
        error "a step figure is not a number"
    }
    if {$transistors <= 0.0} {
        error "the transistors' step figure $transistors is not positive"
    }
    expr {abs(double($model) - $transistors) / $transistors * 100.0}
}

proc worse_deviation {model_under model_over transistor_under transistor_over} {
    set under [deviation_pct $model_under $transistor_under]
    set over [deviation_pct $model_over $transistor_over]
    expr {max($under, $over)}
}

# LOGS
proc figures_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && ![dict exists $figures $name]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc step_figure {path name} {
    set figures [figures_of $path]
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        give_up "$path gives no $name"
    }
    dict get $figures $name
}

# DECKS
# The deck's title stays first, then the corner's header, the cells and any parameters of the run.
# Includes of the regulator's own levels are made absolute, since each run has its own folder.
proc compose {deck folder cells parameters} {
    global root env schematic_cells
    file mkdir $folder
    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    if {$cells} {
        lappend text ".include $env(SIGNOFF_NETLIST)"
        foreach cell $schematic_cells {
            lappend text ".include [file join $root build netlist $cell.spice]"
        }
    }
    foreach {name value} $parameters {
        lappend text ".param $name=$value"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(src/\S+)\s*$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend text $line
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $text "\n"]
    close $channel
}

proc simulate {folder} {
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $here
    if {$status} {
        give_up "ngspice failed in $folder"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^Error|simulation\(s\) aborted|Timestep too small} $line]} {
            give_up "ngspice reported '[string trim $line]' in $folder"
        }
    }
    return $log
}

# RUN
proc main {} {
    global root env schematic_cells
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            give_up "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)
    set osdi [file join $root build model ldo.osdi]
    if {![file exists $osdi]} {
        give_up "$osdi is missing (make model)"
    }
    foreach cell $schematic_cells {
        if {![file exists [file join $root build netlist $cell.spice]]} {
            give_up "the netlist of $cell is missing (make netlist)"
        }
    }

    # transistors
    set folder [file join $work step]
    compose bench/step.sp $folder 1 {}
    set step_log [simulate $folder]
    set transistor_under [step_figure $step_log undershoot_mv]
    set transistor_over [step_figure $step_log overshoot_mv]

    # block benches
    set inputs {}
    foreach {key deck} {pass bench/blocks/pass.sp divider bench/blocks/divider.sp bias bench/blocks/bias.sp
            boost bench/blocks/boost.sp iq bench/iq.sp} {
        set folder [file join $work $key]
        compose $deck $folder 1 {}
        lappend inputs $key=[simulate $folder]
    }
    foreach load {10u 1m 5m} {
        set folder [file join $work loop_$load]
        compose bench/loop.sp $folder 1 [list iload $load]
        set log [simulate $folder]
        set env(SIGNOFF_DIR) $folder
        set status [catch {exec [info nameofexecutable] [file join $root bench loop_margin.tcl] \
            > [file join $folder margin.log] 2>@1}]
        set env(SIGNOFF_DIR) $work
        if {$status} {
            give_up "the loop at $load gives no margin (see [file join $folder margin.log])"
        }
        lappend inputs loop_$load=$log loop_$load=[file join $folder margin.log]
    }

    # fit and model
    set folder [file join $work model_step]
    compose bench/model_step.sp $folder 0 {}
    file copy -force $osdi [file join $folder ldo.osdi]
    if {[catch {exec [info nameofexecutable] [file join $root model fit.tcl] \
            [file join $folder ldo_fit.inc] {*}$inputs 2>@1} message]} {
        give_up "the fit failed ([string map {" = " " is "} $message])"
    }
    set model_log [simulate $folder]
    set model_under [step_figure $model_log undershoot_mv]
    set model_over [step_figure $model_log overshoot_mv]

    puts "undershoot_mv = $model_under"
    puts "overshoot_mv = $model_over"
    puts "transistor_undershoot_mv = $transistor_under"
    puts "transistor_overshoot_mv = $transistor_over"
    puts [format "error_pct = %.2f" [worse_deviation $model_under $model_over $transistor_under $transistor_over]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        give_up [string map {" = " " is "} $message]
    }
}
