# ------------------------------------------------------------------------------
# bench.tcl  model against transistors on wake-up time
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval bench {
    variable root          [file dirname [file dirname [file normalize [info script]]]]
    variable settle_window 2e-6
    variable band          0.01
    variable t_end         60e-6
    variable sources       {model/fusrail_ldo.sv model/fusrail_ldo_wake.sv}
}

# ==============================================================================
# Measurement
# ==============================================================================

# Wake-up time of a table as the wake bench defines it: from the EN half-way
# crossing to the last entry within band of the final output, the mean over
# the last settle_window. The output must end in the regulation window.
proc bench::wake_time {path} {
    variable settle_window
    variable band
    set table [measure::read_table $path {v(vout) v(en)}]
    set times [dict get $table time]
    set end   [lindex $times end]
    set vout  [measure::mean $times [dict get $table v(vout)] [expr {$end - $settle_window}] $end]
    set en    [measure::mean $times [dict get $table v(en)] [expr {$end - $settle_window}] $end]
    if {!($vout >= $measure::vout_low && $vout <= $measure::vout_high)} {
        error [format "%s: output not regulated at the end (vout %.4g V)" $path $vout]
    }
    set t_en [measure::cross $times [dict get $table v(en)] [expr {0.5 * $en}] rise]
    return [measure::settle $times [dict get $table v(vout)] $vout $band $t_en]
}

# Magnitude of the model's error against the transistors, in percent.
proc bench::error_pct {model transistors} {
    if {!($transistors > 0.0)} {
        error [format "transistor wake-up time %g s is not positive" $transistors]
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# ==============================================================================
# Runs
# ==============================================================================

proc bench::parameter {name default} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [measure::number [string trim $::env($name)] $name]
    }
    return $default
}

proc bench::run {what args} {
    if {[catch {exec {*}$args} output]} {
        error "$what failed: $output"
    }
    return $output
}

# A table that covers the whole run.
proc bench::whole_table {path columns} {
    variable t_end
    set table [measure::read_table $path $columns]
    set last [lindex [dict get $table time] end]
    if {$last < 0.99 * $t_end} {
        error [format "%s ends at %g s, before %g s" $path $last $t_end]
    }
    return $table
}

proc bench::main {} {
    variable root
    variable t_end
    variable sources
    cd $root
    set folder [fit::setting SIGNOFF_DIR]
    set vin    [measure::number [fit::setting SIGNOFF_VDD] SIGNOFF_VDD]
    set range  [fit::start_range]
    set iload  [parameter SIGNOFF_ILOAD 1e-3]
    set core [fit::netlist_source [fit::setting SIGNOFF_NETLIST]]

    # fit
    set log [file join $folder fit.log]
    if {[catch {exec tclsh [file join $root model fit.tcl] >& $log}]} {
        set chan [open $log r]
        set text [string trim [read $chan]]
        close $chan
        error "fit failed: [lindex [split $text \n] end]"
    }
    set chan [open $log r]
    foreach line [split [read $chan] \n] {
        if {[string match "fit: regulation and loop fitted at *" $line]} {
            puts $line
        }
    }
    close $chan

    # model
    foreach source $sources {
        if {![file exists $source]} {
            error "$source is missing"
        }
    }
    set program [file join $folder wake.vvp]
    set model_table [file join $folder model_wake.txt]
    set chan [open [file join $folder model_wake.log] w]
    puts $chan [run "iverilog" iverilog -g2012 -I $folder -o $program {*}$sources]
    puts $chan [run "vvp" vvp -n $program +range=$range +iload=$iload +vin=$vin \
                    +out=$model_table +t_end=$t_end]
    close $chan
    whole_table $model_table {v(vout) i(vin) v(en)}
    set model [wake_time $model_table]

    # transistors
    fit::simulate [file join $root benches wake.sp] $folder \
        [dict create vdd $vin range $range iload $iload]
    set transistor_table [file join $folder wake.txt]
    set table [whole_table $transistor_table {v(vout) imon v(en) i(vin_meter)}]
    set times [dict get $table time]
    fit::require_bias $times [dict get $table imon] [expr {[lindex $times end] - 2e-6}] \
        [lindex $times end] "the end of the transistor wake-up"
    set transistors [wake_time $transistor_table]

    puts [format "t_wake_model_us = %.6g" [expr {1e6 * $model}]]
    puts [format "t_wake_transistor_us = %.6g" [expr {1e6 * $transistors}]]
    puts [format "wake_error_pct = %.6g" [error_pct $model $transistors]]
    puts "wake-up of model/fusrail_ldo.sv with its fit against the transistors with the $core core"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
    exit 0
}
