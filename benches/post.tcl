# ------------------------------------------------------------------------------
# post.tcl  figures of one bench from its waveform tables
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable folder ""
    variable settle_window    2e-6
    variable wake_band        0.01
    variable quiescent_window 20e-6
    variable standby_vout_max 0.9
    variable stability_fmax   1e9
    variable psrr_frequency   1e5
    variable full_load        10e-3
    variable range_band       1e-3
    variable event_figures    {excursion_mv shift_mv t_settle_us}
    variable logic_switched   1.2
    variable chatter_high     5e-3
    variable chatter_low      1e-3
    variable trim_target      1.8
    variable trim_window      0.2e-6
    variable trim_glitch      50e-9
    variable trim_rail_margin 0.1
    variable pg_high_fraction 0.5
    variable pg_early_level   0.96
    variable pg_kick_window   1e-6
    variable input_least      2.1
    variable input_start_max  0.1
    variable trim_step        0.0025
    variable benches {regulate wake accuracy stability load_step psrr quiescent
                      bias_start standby reenable ceiling range_change
                      core_ac load_release load_onset line_step supply_ramp
                      logic_level trim power_good regulate_dc wake_gap}
}

# ==============================================================================
# Output
# ==============================================================================

proc post::figure {name value} {
    puts [format "%s = %.9g" $name $value]
}

# Figures of a dict, each name prefixed.
proc post::report {prefix figures} {
    dict for {name value} $figures {
        figure $prefix$name $value
    }
}

proc post::withhold {names reason} {
    foreach name $names {
        puts "withheld: $name, $reason"
    }
}

# Run body in the bench scope. On failure the named figures are withheld with
# the error as reason, and 0 is returned.
proc post::attempt {names body} {
    if {[catch {uplevel 1 $body} message]} {
        withhold $names [string map {\n " "} $message]
        return 0
    }
    return 1
}

# ==============================================================================
# Inputs and shared steps
# ==============================================================================

proc post::load {name columns} {
    variable folder
    return [measure::read_table [file join $folder $name] $columns]
}

proc post::values {name keys} {
    variable folder
    return [measure::read_values [file join $folder $name] $keys]
}

proc post::require_alive {vout ibias {run ""}} {
    if {![measure::alive $vout $ibias]} {
        set where [expr {$run eq "" ? "" : " at $run"}]
        error [format "regulator not alive%s (vout %.4g V, ibias %.4g A)" $where $vout $ibias]
    }
}

# Means of columns over the last span of a table.
proc post::tail_means {table span columns} {
    set times [dict get $table time]
    set end   [lindex $times end]
    return [lmap column $columns {
        measure::mean $times [dict get $table $column] [expr {$end - $span}] $end
    }]
}

# Mean output over the settle window before an event, which must find the
# regulator alive.
proc post::settled_before {table t_event} {
    variable settle_window
    set times [dict get $table time]
    set start [expr {$t_event - $settle_window}]
    set vout  [measure::mean $times [dict get $table v(vout)] $start $t_event]
    require_alive $vout [measure::mean $times [dict get $table imon] $start $t_event]
    return $vout
}

# Mean output over the last settle window, which must find the regulator alive.
proc post::settled_end {table} {
    variable settle_window
    lassign [tail_means $table $settle_window {v(vout) imon}] vout ibias
    require_alive $vout $ibias "the end"
    return $vout
}

# Start of a control's edge from one level to another, where it has moved 1 %
# of the way.
proc post::edge_start {times values from to {t0 {}}} {
    set way [expr {$to > $from ? "rise" : "fall"}]
    return [measure::cross $times $values [expr {$from + 0.01 * ($to - $from)}] $way $t0]
}

# Output around one event up to t_end, by default the end of the run. The
# excursion is the largest distance either way from the level settled before
# the event, and the shift and settling are taken against the level settled
# before t_end. Settling is the last entry into a band of range_band about it.
proc post::event {table t_event {t_end {}}} {
    variable range_band
    set times [dict get $table time]
    set vout  [dict get $table v(vout)]

    set before [settled_before $table $t_event]
    if {$t_end eq ""} {
        set t_end [lindex $times end]
        set final [settled_end $table]
    } else {
        set final [settled_before $table $t_end]
    }
    set high [measure::extreme $times $vout $t_event $t_end max]
    set low  [measure::extreme $times $vout $t_event $t_end min]
    lassign [measure::window $times $vout $t_event $t_end] span_times span_vout

    return [dict create \
        excursion_mv [expr {1000.0 * max($high - $before, $before - $low)}] \
        shift_mv     [expr {1000.0 * ($final - $before)}] \
        t_settle_us  [expr {1e6 * [measure::settle $span_times $span_vout $final $range_band $t_event]}]]
}

proc post::require_bias {ibias} {
    if {![measure::bias_alive $ibias]} {
        error [format "bias not alive (ibias %.4g A)" $ibias]
    }
}

# ==============================================================================
# Benches
# ==============================================================================

proc post::regulate {} {
    variable settle_window
    set table [load regulate.txt {v(vout) imon}]

    attempt vout_v {
        lassign [tail_means $table $settle_window {v(vout) imon}] vout ibias
        require_alive $vout $ibias
        figure vout_v $vout
    }
}

proc post::regulate_dc {} {
    attempt vout_v {
        set op [values regulate_dc.op {vout ibias}]
        require_alive [dict get $op vout] [dict get $op ibias]
        figure vout_v [dict get $op vout]
    }
}

# EN's half-way crossing and the wake-up time from it to the last entry
# within wake_band of the final output, given the final output and EN.
# The model bench measures the model's wake-up with it too.
proc post::wake_time {table vout en} {
    variable wake_band
    set times [dict get $table time]
    set t_en [measure::cross $times [dict get $table v(en)] [expr {0.5 * $en}] rise]
    return [list $t_en [measure::settle $times [dict get $table v(vout)] $vout $wake_band $t_en]]
}

proc post::wake {} {
    variable settle_window
    set table [load wake.txt {v(vout) imon v(en) i(vin_meter)}]
    set times [dict get $table time]

    attempt {t_wake_us vout_v charge_ma inrush_ma} {
        lassign [tail_means $table $settle_window {v(vout) imon v(en)}] vout ibias en
        require_alive $vout $ibias
        lassign [wake_time $table $vout $en] t_en t_wake
        figure t_wake_us [expr {1e6 * $t_wake}]
        figure vout_v    $vout

        # supply current while the output charges from 20 to 80 % of final
        set output [dict get $table v(vout)]
        set t_low  [measure::cross $times $output [expr {0.2 * $vout}] rise $t_en]
        set t_high [measure::cross $times $output [expr {0.8 * $vout}] rise $t_en]
        figure charge_ma [expr {1e3 * [measure::mean $times [dict get $table i(vin_meter)] $t_low $t_high]}]
        figure inrush_ma [expr {1e3 * [measure::extreme $times [dict get $table i(vin_meter)] $t_en [lindex $times end] max]}]
    }
}

proc post::reenable {} {
    set table  [load reenable.txt {v(vout) imon v(en) i(vin_meter)}]
    set times  [dict get $table time]
    set vout   [dict get $table v(vout)]
    set enable [dict get $table v(en)]
    set end    [lindex $times end]

    # EN's first rise wakes the regulator, its fall starts the low pulse
    attempt {vout_peak_v dip_mv t_recover_us inrush_ma} {
        set high   [measure::extreme $times $enable [lindex $times 0] $end max]
        set t_on   [measure::cross $times $enable [expr {0.5 * $high}] rise]
        set t_fall [measure::cross $times $enable [expr {0.5 * $high}] fall $t_on]
        set t_rise [measure::cross $times $enable [expr {0.5 * $high}] rise $t_fall]
        set before [settled_before $table $t_fall]
        set final  [settled_end $table]
        figure vout_peak_v  [measure::extreme $times $vout $t_fall $end max]
        figure dip_mv       [expr {1000.0 * ($before - [measure::extreme $times $vout $t_fall $end min])}]
        figure t_recover_us [expr {1e6 * [measure::settle $times $vout $final 0.01 $t_rise]}]
        figure inrush_ma    [expr {1e3 * [measure::extreme $times [dict get $table i(vin_meter)] $t_rise $end max]}]
    }
}

# EN low for a gap with the load off, then high again with the load back. The
# wake-up runs from EN's second rise to the last entry within wake_band of the
# output settled before the gap, with the bias alive at the end.
proc post::wake_gap {} {
    variable wake_band
    variable settle_window
    set table  [load wake_gap.txt {v(vout) imon v(en) i(vin_meter)}]
    set times  [dict get $table time]
    set vout   [dict get $table v(vout)]
    set enable [dict get $table v(en)]
    set end    [lindex $times end]
    set names  {vout_before_v droop_mv vout_peak_v t_wake_us inrush_ma}

    if {![attempt $names {
        set high   [measure::extreme $times $enable [lindex $times 0] $end max]
        set t_fall [measure::cross $times $enable [expr {0.5 * $high}] fall]
        set t_rise [measure::cross $times $enable [expr {0.5 * $high}] rise $t_fall]
        set before [settled_before $table $t_fall]
    }]} {
        return
    }
    figure vout_before_v $before
    figure droop_mv      [expr {1000.0 * ($before - [measure::at $times $vout $t_rise])}]
    figure vout_peak_v   [measure::extreme $times $vout $t_rise $end max]
    figure inrush_ma     [expr {1e3 * [measure::extreme $times [dict get $table i(vin_meter)] $t_rise $end max]}]

    attempt t_wake_us {
        require_bias [lindex [tail_means $table $settle_window imon] 0]
        figure t_wake_us [expr {1e6 * [measure::settle $times $vout $before $wake_band $t_rise]}]
    }
}

proc post::accuracy {} {
    variable settle_window
    set names   {vout_error_pct eaout_v eaout_swing_mv}
    set columns {v(vout) imon eaout v(loadctl)}
    set table [load accuracy.txt $columns]
    set times [dict get $table time]
    set load  [dict get $table v(loadctl)]

    # full load until the load control falls to half, half load to the end
    attempt $names {
        set t_half [measure::cross $times $load [expr {0.75 * [lindex $load 0]}] fall]
        set start  [expr {$t_half - $settle_window}]
        lassign [lmap column {v(vout) imon eaout} {
            measure::mean $times [dict get $table $column] $start $t_half
        }] vout ibias eaout
        require_alive $vout $ibias
        lassign [tail_means $table $settle_window {v(vout) imon eaout}] vout_half ibias_half eaout_half
        require_alive $vout_half $ibias_half "half load"
        figure vout_error_pct [expr {100.0 * ($vout - 1.8) / 1.8}]
        figure eaout_v        $eaout
        figure eaout_swing_mv [expr {1000.0 * ($eaout - $eaout_half)}]
    }
}

proc post::load_step {} {
    set table  [load load_step.txt {v(vout) imon v(loadctl)}]
    set times  [dict get $table time]
    set vout   [dict get $table v(vout)]
    set load   [dict get $table v(loadctl)]

    attempt {undershoot_mv overshoot_mv} {
        set first  [lindex $load 0]
        set last   [measure::extreme $times $load [lindex $times 0] [lindex $times end] max]
        set t_step [edge_start $times $load $first $last]
        set before [settled_before $table $t_step]
        set low  [measure::extreme $times $vout $t_step [lindex $times end] min]
        set high [measure::extreme $times $vout $t_step [lindex $times end] max]
        figure undershoot_mv [expr {max(0.0, 1000.0 * ($before - $low))}]
        figure overshoot_mv  [expr {max(0.0, 1000.0 * ($high - $before))}]
    }
}

# Output around a flip of RANGE, timed at the middle of the pin's edge.
proc post::range_change {} {
    variable event_figures
    set table [load range_change.txt {v(vout) imon v(range)}]
    set pin   [dict get $table v(range)]

    attempt $event_figures {
        set first  [lindex $pin 0]
        set last   [lindex $pin end]
        set way    [expr {$last > $first ? "rise" : "fall"}]
        set t_flip [measure::cross [dict get $table time] $pin [expr {0.5 * ($first + $last)}] $way]
        report "" [event $table $t_flip]
    }
}

# Output around a change of the load from its first level to its last.
proc post::load_change {name} {
    variable event_figures
    set table [load $name {v(vout) imon v(loadctl)}]
    set load  [dict get $table v(loadctl)]

    attempt $event_figures {
        set t_change [edge_start [dict get $table time] $load [lindex $load 0] [lindex $load end]]
        report "" [event $table $t_change]
    }
}

proc post::load_release {} {
    load_change load_release.txt
}

proc post::load_onset {} {
    load_change load_onset.txt
}

# Input stepped up and, once settled, back to where it started. Each edge is
# an event of its own, and the first settles to the level held before the
# second.
proc post::line_step {} {
    variable event_figures
    set table [load line_step.txt {v(vout) imon v(vin)}]
    set times [dict get $table time]
    set input [dict get $table v(vin)]
    set rise_names [lmap name $event_figures {string cat rise_ $name}]
    set fall_names [lmap name $event_figures {string cat fall_ $name}]

    if {![attempt [concat $rise_names $fall_names] {
        set low    [lindex $input 0]
        set high   [measure::extreme $times $input [lindex $times 0] [lindex $times end] max]
        set t_rise [edge_start $times $input $low $high]
        set t_fall [edge_start $times $input $high $low $t_rise]
    }]} {
        return
    }
    attempt $rise_names {
        report rise_ [event $table $t_rise $t_fall]
    }
    attempt $fall_names {
        report fall_ [event $table $t_fall]
    }
}

# Input ramped from zero with EN tied to it. The output must end regulated.
proc post::supply_ramp {} {
    set table [load supply_ramp.txt {v(vout) imon}]
    set times [dict get $table time]

    attempt vout_peak_v {
        figure vout_peak_v [measure::extreme $times [dict get $table v(vout)] [lindex $times 0] [lindex $times end] max]
    }
    attempt vout_final_v {
        figure vout_final_v [settled_end $table]
    }
}

# Pass current at the two forced output levels, each over the last span
# before the level changes.
proc post::ceiling {} {
    variable settle_window
    variable full_load
    set table  [load ceiling.txt {v(forced) imon ipass}]
    set times  [dict get $table time]
    set forced [dict get $table v(forced)]
    set end    [lindex $times end]

    attempt {startup_ma ceiling_ma ceiling_margin} {
        set low    [lindex $forced 0]
        set high   [lindex $forced end]
        set t_step [measure::cross $times $forced [expr {0.5 * ($low + $high)}] rise]
        require_bias [measure::mean $times [dict get $table imon] [expr {$end - $settle_window}] $end]
        set ipass [dict get $table ipass]
        set startup [measure::mean $times $ipass [expr {$t_step - $settle_window}] $t_step]
        set ceiling [measure::mean $times $ipass [expr {$end - $settle_window}] $end]
        figure startup_ma     [expr {1e3 * $startup}]
        figure ceiling_ma     [expr {1e3 * $ceiling}]
        figure ceiling_margin [expr {$ceiling / $full_load}]
    }
}

# Input current in uA over the last quiescent window, which must find the
# regulator alive.
proc post::idle_current {table} {
    variable quiescent_window
    lassign [tail_means $table $quiescent_window {v(vout) imon i(vin_meter)}] vout ibias iin
    require_alive $vout $ibias
    return [expr {1e6 * $iin}]
}

# Magnitude of the input current in uA over the last quiescent window, which
# must find the output off.
proc post::off_current {table} {
    variable quiescent_window
    variable standby_vout_max
    lassign [tail_means $table $quiescent_window {v(vout) i(vin_meter)}] vout iin
    if {!($vout < $standby_vout_max)} {
        error [format "output not off (vout %.4g V)" $vout]
    }
    return [expr {1e6 * abs($iin)}]
}

proc post::quiescent {} {
    set table [load quiescent.txt {v(vout) imon i(vin_meter)}]
    attempt iq_ua {
        figure iq_ua [idle_current $table]
    }
}

proc post::standby {} {
    set table [load standby.txt {v(vout) i(vin_meter)}]
    attempt ioff_ua {
        figure ioff_ua [off_current $table]
    }
}

proc post::bias_start {} {
    variable settle_window
    set table [load bias_start.txt {v(vout) imon v(ensrc)}]
    set times [dict get $table time]

    # The edge ends where the enabling source last enters 99 % of its final
    # value. A start that is complete by then reads 0.
    attempt t_start_us {
        lassign [tail_means $table $settle_window {v(vout) imon v(ensrc)}] vout ibias enable
        require_alive $vout $ibias
        set t_edge  [measure::reach $times [dict get $table v(ensrc)] [expr {0.99 * $enable}] [lindex $times 0]]
        set t_start [measure::reach $times [dict get $table imon] [expr {0.9 * $ibias}] $t_edge]
        figure t_start_us [expr {1e6 * $t_start}]
    }
}

# Pins at 1.8 V logic levels. The deck names its case: a wake-up (0), a slow
# EN ramp (1), EN held low (2) and the quiescent current at no load (3).
proc post::logic_level {} {
    variable wake_band
    variable quiescent_window
    variable logic_switched
    variable chatter_high
    variable chatter_low
    set names {t_wake_us chatter_count t_after_en_us ioff_ua iq_ua}
    set columns {v(vout) imon v(en) i(vin_meter)}

    if {![attempt $names {
        set case  [dict get [values logic_level.par logic_case] logic_case]
        set table [load logic_level.txt $columns]
        if {$case ni {0.0 1.0 2.0 3.0}} {
            error "unknown logic_case [format %g $case]"
        }
    }]} {
        return
    }
    set times [dict get $table time]
    set vout  [dict get $table v(vout)]
    set input [dict get $table i(vin_meter)]
    set case  [expr {int($case)}]

    switch $case {
        0 {
            attempt t_wake_us {
                set final [settled_end $table]
                lassign [tail_means $table $quiescent_window v(en)] en
                lassign [wake_time $table $final $en] t_en t_wake
                figure t_wake_us [expr {1e6 * $t_wake}]
            }
        }
        1 {
            # Falls of the input current count until VOUT first comes within
            # the wake band, and the settling counts from EN's pass of the
            # level that the pin must read as high.
            attempt {chatter_count t_after_en_us} {
                set final   [settled_end $table]
                set t_first [measure::cross $times $vout [expr {$final * (1.0 - $wake_band)}] rise]
                figure chatter_count [measure::fallbacks $times $input $chatter_high $chatter_low \
                                          [lindex $times 0] $t_first]
                set t_en [measure::cross $times [dict get $table v(en)] $logic_switched rise]
                set t_settle [measure::settle $times $vout $final $wake_band [lindex $times 0]]
                figure t_after_en_us [expr {1e6 * max(0.0, $t_settle + [lindex $times 0] - $t_en)}]
            }
        }
        2 {
            attempt ioff_ua {
                figure ioff_ua [off_current $table]
            }
        }
        3 {
            attempt iq_ua {
                figure iq_ua [idle_current $table]
            }
        }
    }
}

proc post::stability {} {
    variable stability_fmax
    set probe {vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im}
    set table [load stability.txt [concat $probe ea_re ea_im]]
    set op    [values stability.op {vout ibias}]
    set freqs [dict get $table frequency]
    set margins {pm_deg gm_db f_unity_hz}

    if {![attempt [linsert $margins 0 vout_op_v ibias_op_ua ea_gain_db] {
        require_alive [dict get $op vout] [dict get $op ibias]
    }]} {
        return
    }
    figure vout_op_v   [dict get $op vout]
    figure ibias_op_ua [expr {1e6 * [dict get $op ibias]}]

    attempt ea_gain_db {
        figure ea_gain_db [measure::gain_db $freqs [dict get $table ea_re] \
                               [dict get $table ea_im] [lindex $freqs 0]]
    }
    attempt $margins {
        lassign [measure::tian {*}[lmap column $probe {dict get $table $column}]] t_re t_im
        set loop [measure::margins $freqs $t_re $t_im $stability_fmax]
        figure pm_deg     [dict get $loop pm_deg]
        figure gm_db      [dict get $loop gm_db]
        figure f_unity_hz [dict get $loop f_unity]
    }
}

# The core alone: EA output point, DC gain and first pole into the driver gate.
proc post::core_ac {} {
    set table [load core_ac.txt {gain_re gain_im}]
    set op    [values core_ac.op {eaout ibias}]
    set freqs [dict get $table frequency]
    set re    [dict get $table gain_re]
    set im    [dict get $table gain_im]

    if {![attempt {eaout_op_v ea_gain_db ea_pole_mhz} {
        require_bias [dict get $op ibias]
    }]} {
        return
    }
    figure eaout_op_v [dict get $op eaout]
    attempt ea_gain_db {
        figure ea_gain_db [measure::gain_db $freqs $re $im [lindex $freqs 0]]
    }
    attempt ea_pole_mhz {
        figure ea_pole_mhz [expr {1e-6 * [measure::corner_frequency $freqs $re $im 3.0]}]
    }
}

proc post::psrr {} {
    variable psrr_frequency
    set table [load psrr.txt {real(h) imag(h)}]
    set op    [values psrr.op {vout ibias}]
    set freqs [dict get $table frequency]
    set re    [dict get $table real(h)]
    set im    [dict get $table imag(h)]

    if {![attempt {psrr_dc_db psrr_100k_db} {
        require_alive [dict get $op vout] [dict get $op ibias]
    }]} {
        return
    }
    attempt psrr_dc_db {
        figure psrr_dc_db [expr {-[measure::gain_db $freqs $re $im [lindex $freqs 0]]}]
    }
    attempt psrr_100k_db {
        figure psrr_100k_db [expr {-[measure::gain_db $freqs $re $im $psrr_frequency]}]
    }
}

# ==============================================================================
# Trim
# ==============================================================================

# Pin code (TRIM3 is bit 3) at every sample, against half the highest level
# that any pin reaches.
proc post::trim_pin_codes {table} {
    set pins [lmap bit {0 1 2 3} {dict get $table v(trim$bit)}]
    set high [tcl::mathfunc::max {*}[lmap pin $pins {tcl::mathfunc::max {*}$pin}]]
    if {!($high > 0.0)} {
        error "no TRIM pin is ever high"
    }
    set threshold [expr {0.5 * $high}]
    set codes {}
    foreach p0 [lindex $pins 0] p1 [lindex $pins 1] p2 [lindex $pins 2] p3 [lindex $pins 3] {
        lappend codes [expr {($p0 > $threshold) + 2 * ($p1 > $threshold)
                             + 4 * ($p2 > $threshold) + 8 * ($p3 > $threshold)}]
    }
    return $codes
}

# The dwells of the code walk, as a dict from pin code to the times of the
# dwell's first and last samples. A code held for less than trim_glitch is a
# pin edge caught part of the way and is skipped. Every code must be held
# exactly once, for at least twice trim_window.
proc post::trim_dwells {table} {
    variable trim_glitch
    variable trim_window
    set times [dict get $table time]
    set codes [trim_pin_codes $table]

    # runs of one code, as {code first_time last_time}
    set runs {}
    set start 0
    set count [llength $codes]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $codes $i] != [lindex $codes $start]} {
            lappend runs [list [lindex $codes $start] [lindex $times $start] [lindex $times $i-1]]
            set start $i
        }
    }

    set dwells [dict create]
    foreach run $runs {
        lassign $run code first last
        if {$last - $first < $trim_glitch && [llength $runs] > 1} {
            continue
        }
        if {[dict exists $dwells $code]} {
            error "code [trim_bits $code] is held twice"
        }
        if {$last - $first < 2.0 * $trim_window} {
            error [format "code %s is held for only %.3g s" [trim_bits $code] [expr {$last - $first}]]
        }
        dict set dwells $code [list $first $last]
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $dwells $code]} {
            error "code [trim_bits $code] is never held"
        }
    }
    return $dwells
}

proc post::trim_bits {code} {
    return [format %d%d%d%d [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] \
                [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# Output over the 16 codes at one load, read over the last trim_window of each
# dwell. Steps and ranges are in % of the output at code 0000, errors in % of
# trim_target, and the best code is given by its two's-complement value. The
# EA's rail is its highest output during wake-up, before the first change of
# code.
proc post::trim {} {
    variable trim_target
    variable trim_window
    variable trim_rail_margin
    set pins  {v(trim0) v(trim1) v(trim2) v(trim3)}
    set table [load trim.txt [concat {v(vout) imon eaout} $pins]]
    set times [dict get $table time]
    set names {step_pct range_up_pct range_down_pct untrimmed_error_pct
               trimmed_error_pct best_code end_code rail_margin_mv}

    attempt $names {
        set dwells [trim_dwells $table]

        # readings in value order, 1000 up to 0111
        set readings {}
        foreach value {-8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} {
            set code [expr {$value & 15}]
            set last [lindex [dict get $dwells $code] 1]
            set reading [lmap column {v(vout) imon eaout} {
                measure::mean $times [dict get $table $column] [expr {$last - $trim_window}] $last
            }]
            lassign $reading vout ibias
            if {![measure::bias_alive $ibias]} {
                error [format "bias not alive at code %s (ibias %.4g A)" [trim_bits $code] $ibias]
            }
            dict set readings $value $reading
        }
        lassign [dict get $readings 0] vout_nominal ibias_nominal
        require_alive $vout_nominal $ibias_nominal "code 0000"

        # code 0111 must leave the EA short of its rail
        set first_end [tcl::mathfunc::min {*}[lmap {code span} $dwells {lindex $span 1}]]
        set rail [measure::extreme $times [dict get $table eaout] [lindex $times 0] $first_end max]
        set margin [expr {$rail - [lindex [dict get $readings 7] 2]}]
        if {$margin < $trim_rail_margin} {
            error [format "code 0111 out of regulation (EA output %.4g V, %.4g V below its rail)" \
                       [lindex [dict get $readings 7] 2] $margin]
        }

        # best code, the one nearest the target
        set best 0
        dict for {value reading} $readings {
            if {abs([lindex $reading 0] - $trim_target) < abs([lindex [dict get $readings $best] 0] - $trim_target)} {
                set best $value
            }
        }

        set vouts [lmap {value reading} $readings {lindex $reading 0}]
        foreach lower [lrange $vouts 0 end-1] upper [lrange $vouts 1 end] {
            figure step_pct [expr {100.0 * ($upper - $lower) / $vout_nominal}]
        }
        figure range_up_pct        [expr {100.0 * ([lindex $vouts end] - $vout_nominal) / $vout_nominal}]
        figure range_down_pct      [expr {100.0 * ($vout_nominal - [lindex $vouts 0]) / $vout_nominal}]
        figure untrimmed_error_pct [expr {100.0 * ($vout_nominal - $trim_target) / $trim_target}]
        figure trimmed_error_pct   [expr {100.0 * ([lindex [dict get $readings $best] 0] - $trim_target) / $trim_target}]
        figure best_code           $best
        figure end_code            [expr {$best in {-8 7}}]
        figure rail_margin_mv      [expr {1000.0 * $margin}]
    }
}

# ==============================================================================
# Power good
# ==============================================================================

# Largest magnitude of a waveform over a span.
proc post::magnitude {times values t0 t1} {
    set high [measure::extreme $times $values $t0 $t1 max]
    set low  [measure::extreme $times $values $t0 $t1 min]
    return [expr {max(abs($high), abs($low))}]
}

# Kick at one PG edge: VREF's largest distance from its level over the window
# before, and VOUT's largest distance from the line through its values at the
# window's ends, so that a slow ramp of the output reads as no kick.
proc post::pg_kick {table t_edge} {
    variable pg_kick_window
    set times [dict get $table time]
    set vref  [dict get $table v(vref)]
    set vout  [dict get $table v(vout)]
    set t0 [expr {$t_edge - $pg_kick_window}]
    set t1 [expr {$t_edge + $pg_kick_window}]

    set level [measure::mean $times $vref [expr {$t0 - $pg_kick_window}] $t0]
    lassign [measure::window $times $vref $t0 $t1] span_times span_vref
    set vref_kick [tcl::mathfunc::max {*}[lmap value $span_vref {expr {abs($value - $level)}}]]

    set v0 [measure::at $times $vout $t0]
    set v1 [measure::at $times $vout $t1]
    lassign [measure::window $times $vout $t0 $t1] span_times span_vout
    set vout_kick [tcl::mathfunc::max {*}[lmap time $span_times value $span_vout {
        expr {abs($value - $v0 - ($v1 - $v0) * ($time - $t0) / ($t1 - $t0))}
    }]]
    return [list $vref_kick $vout_kick]
}

# Nominal output at a trim code, in two's complement with TRIM3 as sign.
proc post::code_output {code} {
    variable trim_target
    variable trim_step
    if {!($code >= 0 && $code <= 15 && $code == round($code))} {
        error "trim code $code is not 0 to 15"
    }
    set step [expr {$code >= 8 ? $code - 16 : $code}]
    return [expr {$trim_target * (1.0 + $trim_step * $step)}]
}

# Mean output and bias over a span, which must find the regulator alive at
# its code's own output.
proc post::trimmed_output {table code t0 t1 where} {
    variable trim_target
    set times [dict get $table time]
    set vout  [measure::mean $times [dict get $table v(vout)] $t0 $t1]
    set ibias [measure::mean $times [dict get $table imon] $t0 $t1]
    require_alive [expr {$vout * $trim_target / [code_output $code]}] $ibias $where
    return $vout
}

# Crossings of level either way after t0.
proc post::crossings {times values level t0} {
    lassign [measure::window $times $values $t0 [lindex $times end]] span_times span_values
    set count 0
    foreach a [lrange $span_values 0 end-1] b [lrange $span_values 1 end] {
        if {($a < $level) != ($b < $level)} {
            incr count
        }
    }
    return $count
}

# The overload starts where the forced level leaves its first value, and its
# release where the level leaves its bottom. PG must be high in regulation
# before the overload and at the end. Its first fall after the start and its
# first rise after the release give the thresholds, as percentages of the
# output settled before the overload, and every edge in between is counted.
proc post::pg_thresholds {table} {
    variable settle_window
    variable pg_high_fraction
    set times [dict get $table time]
    set vout  [dict get $table v(vout)]
    set pg    [dict get $table v(pg)]
    set force [dict get $table v(force)]
    set code  [lindex [dict get $table v(code)] 0]
    set end   [lindex $times end]

    attempt {pg_rise_pct pg_fall_pct pg_hysteresis_pct pg_edges kick_vref_mv kick_vout_mv} {
        set first  [lindex $force 0]
        set low    [measure::extreme $times $force [lindex $times 0] $end min]
        set t_over [edge_start $times $force $first $low]
        set t_low  [measure::cross $times $force [expr {$low + 0.01 * ($first - $low)}] fall $t_over]
        set t_up   [edge_start $times $force $low $first $t_low]
        set before [trimmed_output $table $code [expr {$t_over - $settle_window}] $t_over "the overload"]
        trimmed_output $table $code [expr {$end - $settle_window}] $end "the end"
        set level  [expr {$pg_high_fraction * $before}]
        set pg_before [measure::mean $times $pg [expr {$t_over - $settle_window}] $t_over]
        if {!($pg_before > $level)} {
            error [format "PG not high in regulation (%.4g V)" $pg_before]
        }
        set pg_end [measure::mean $times $pg [expr {$end - $settle_window}] $end]
        if {!($pg_end > $level)} {
            error [format "PG not high at the end (%.4g V)" $pg_end]
        }

        set t_fall [measure::cross $times $pg $level fall $t_over]
        if {!($t_fall < $t_up)} {
            error [format "PG falls only after the release, at %.4g s" $t_fall]
        }
        set t_rise [measure::cross $times $pg $level rise $t_up]
        set rise [expr {100.0 * [measure::at $times $vout $t_rise] / $before}]
        set fall [expr {100.0 * [measure::at $times $vout $t_fall] / $before}]
        lassign [pg_kick $table $t_fall] vref_fall vout_fall
        lassign [pg_kick $table $t_rise] vref_rise vout_rise

        figure pg_rise_pct       $rise
        figure pg_fall_pct       $fall
        figure pg_hysteresis_pct [expr {$rise - $fall}]
        figure pg_edges          [crossings $times $pg $level $t_over]
        figure kick_vref_mv      [expr {1000.0 * max($vref_fall, $vref_rise)}]
        figure kick_vout_mv      [expr {1000.0 * max($vout_fall, $vout_rise)}]
    }
}

# PG's first rise after EN against the output's last entry within wake_band
# of final. A PG that rises early reads 0 us late, and is caught by its level
# before the output first passes pg_early_level of final.
proc post::pg_wake {table} {
    variable settle_window
    variable pg_high_fraction
    variable pg_early_level
    set times [dict get $table time]
    set vout  [dict get $table v(vout)]
    set pg    [dict get $table v(pg)]

    if {![attempt {pg_late_us pg_early_v pg_wake_level_pct} {
        lassign [tail_means $table $settle_window {v(vout) imon v(en)}] final ibias en
        require_alive $final $ibias "the end"
        lassign [wake_time $table $final $en] t_en t_wake
        set t_early [measure::cross $times $vout [expr {$pg_early_level * $final}] rise $t_en]
    }]} {
        return
    }
    figure pg_early_v [magnitude $times $pg [lindex $times 0] $t_early]

    attempt {pg_late_us pg_wake_level_pct} {
        set t_pg [measure::cross $times $pg [expr {$pg_high_fraction * $final}] rise $t_en]
        set pg_end [lindex [tail_means $table $settle_window v(pg)] 0]
        if {!($pg_end > $pg_high_fraction * $final)} {
            error [format "PG not high at the end (%.4g V)" $pg_end]
        }
        figure pg_late_us        [expr {1e6 * max(0.0, $t_pg - $t_en - $t_wake)}]
        figure pg_wake_level_pct [expr {100.0 * [measure::at $times $vout $t_pg] / $final}]
    }
}

# EN low throughout, with the input steady (case 2) or ramped from 0 (case 3).
# The output must stay off and the input must end in range.
proc post::pg_disabled {table ramp} {
    variable standby_vout_max
    variable input_least
    variable input_start_max
    set times [dict get $table time]
    set start [lindex $times 0]
    set end   [lindex $times end]

    attempt pg_off_v {
        set input [dict get $table v(vin)]
        if {!([lindex $input end] >= $input_least)} {
            error [format "input ends at %.4g V" [lindex $input end]]
        }
        if {$ramp && !([lindex $input 0] <= $input_start_max)} {
            error [format "input ramp starts at %.4g V" [lindex $input 0]]
        }
        set vout [measure::extreme $times [dict get $table v(vout)] $start $end max]
        if {!($vout < $standby_vout_max)} {
            error [format "output not off (vout %.4g V)" $vout]
        }
        figure pg_off_v [magnitude $times [dict get $table v(pg)] $start $end]
    }
}

proc post::power_good {} {
    set table [load power_good.txt {v(vout) imon v(en) v(pg) v(vref) v(vin) v(force) v(case) v(code)}]
    set case [lindex [dict get $table v(case)] 0]
    switch -- $case {
        0.0     {pg_thresholds $table}
        1.0     {pg_wake $table}
        2.0     {pg_disabled $table 0}
        3.0     {pg_disabled $table 1}
        default {error "power_good.txt: unknown case $case"}
    }
}

# ==============================================================================
# Main
# ==============================================================================

proc post::main {arguments} {
    variable folder
    variable benches

    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/post.tcl BENCH"
    }
    set bench [lindex $arguments 0]
    if {$bench ni $benches} {
        error "unknown bench \"$bench\" (known: [join $benches {, }])"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    $bench
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
    exit 0
}
