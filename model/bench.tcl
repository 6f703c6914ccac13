# ------------------------------------------------------------------------------
# bench.tcl  model against transistors on wake-up time
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches post.tcl]

namespace eval bench {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable t_end   60e-6
    variable sources {model/fusrail_ldo.sv model/fusrail_ldo_wake.sv}
}

# ==============================================================================
# Measurement
# ==============================================================================

# Wake-up time of a table by the wake bench's own measure, post::wake_time.
# The output must end in the regulation window.
proc bench::wake_time {path} {
    set table [measure::read_table $path {v(vout) v(en)}]
    lassign [post::tail_means $table $post::settle_window {v(vout) v(en)}] vout en
    if {!($vout >= $measure::vout_low && $vout <= $measure::vout_high)} {
        error [format "%s: output not regulated at the end (vout %.4g V)" $path $vout]
    }
    return [lindex [post::wake_time $table $vout $en] 1]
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
    set failed [catch {exec tclsh [file join $root model fit.tcl] >& $log}]
    set chan [open $log r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {$failed} {
        error "fit failed: [lindex $lines end]"
    }
    foreach line $lines {
        if {[string match "fit: regulation and loop fitted at *" $line]} {
            puts $line
        }
    }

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
