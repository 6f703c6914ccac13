# ------------------------------------------------------------------------------
# modes.tcl  load, input and ramp changes, written to doc
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post.tcl]
source [file join $here crossings.tcl]

namespace eval modes {
    variable config     benches/modes.toml
    variable corners    {tt ss_cold ff_hot}
    variable out        build/modes
    variable document   doc/modes.rst
    variable rerun      1

    # bench, then each event's figure prefix and words
    variable events {
        load_release {""    "Load release, 10 to 0.1 mA"}
        load_onset   {""    "Load step, 0 to 10 mA"}
        line_step    {rise_ "Input step, 2.2 to 3.0 V"
                      fall_ "Input step, 3.0 to 2.2 V"}
    }
    variable ramp        supply_ramp
    variable ramp_words  "Input ramp from 0 over 1 ms"
    variable ramp_names  {vout_peak_v vout_final_v}
}

# ==============================================================================
# Runs
# ==============================================================================

proc modes::benches {} {
    variable events
    variable ramp
    return [concat [dict keys $events] $ramp]
}

proc modes::figure_names {bench} {
    variable events
    variable ramp
    variable ramp_names
    if {$bench eq $ramp} {
        return $ramp_names
    }
    set names {}
    foreach {prefix words} [dict get $events $bench] {
        foreach name $post::event_figures {
            lappend names $prefix$name
        }
    }
    return $names
}

proc modes::command {bench corner} {
    variable config
    variable out
    return [list signoff sim $config $bench --corner $corner -j 2 \
                --out [file join $out ${bench}_$corner]]
}

# Figures and core netlist of one bench at one corner, read from its run
# folder. A run that cannot be read, or whose command failed, carries the
# reason in place of its figures.
proc modes::result {bench corner command folder {exit_ok 1}} {
    set result [dict create bench $bench corner $corner command [join $command]]
    set runs [glob -nocomplain -type d [file join $folder spec $bench ${corner}*]]
    if {[catch {
        if {[llength $runs] != 1} {
            error "expected one $bench run at $corner, found [llength $runs]"
        }
        set figures [crossings::read_figures [file join [lindex $runs 0] post.log] [figure_names $bench]]
        set source  [crossings::core_netlist $folder]
    } message]} {
        dict set result reason $message
    } elseif {!$exit_ok} {
        dict set result reason "signoff sim exited non-zero"
    } else {
        dict set result figures $figures
        dict set result source  $source
    }
    return $result
}

# With --report, the runs already in build/modes are read again and only the
# document is written.
proc modes::run {bench corner} {
    variable rerun
    set command [command $bench $corner]
    set folder  [lindex $command end]
    set exit_ok 1
    if {$rerun} {
        puts [join $command]
        set exit_ok [expr {![catch {exec {*}$command >@ stdout 2>@ stderr}]}]
    }
    return [result $bench $corner $command $folder $exit_ok]
}

# ==============================================================================
# Document
# ==============================================================================

proc modes::number {figures name format} {
    return [format $format [dict get $figures $name]]
}

# Table rows of one run: one for each event, or one for the ramp.
proc modes::rows {result} {
    variable events
    variable ramp
    variable ramp_words
    set bench  [dict get $result bench]
    set corner [dict get $result corner]

    if {$bench eq $ramp} {
        set labels [list "" $ramp_words]
    } else {
        set labels [dict get $events $bench]
    }
    set rows {}
    foreach {prefix words} $labels {
        set row [list $bench $words $corner]
        if {[dict exists $result reason]} {
            lappend rows [concat $row [list "**failed**, [dict get $result reason]" "" "" "" "" ""]]
            continue
        }
        set figures [dict get $result figures]
        if {$bench eq $ramp} {
            set peak [number $figures vout_peak_v %.4f]
            if {[dict get $figures vout_peak_v] > $measure::vout_high} {
                append peak ", **above $measure::vout_high V**"
            }
            lappend row "" "" "" $peak [number $figures vout_final_v %.4f]
        } else {
            lappend row [number $figures ${prefix}excursion_mv %.2f] \
                        [number $figures ${prefix}shift_mv %.2f] \
                        [number $figures ${prefix}t_settle_us %.2f] "" ""
        }
        lappend rows [concat $row [list [dict get $result source]]]
    }
    return $rows
}

proc modes::write {results path} {
    set band [format %g [expr {100.0 * $post::range_band}]]
    set bias [format %g [expr {1e6 * $measure::ibias_least}]]

    set text "Mode changes\n============\n\n"
    append text "This file is written by `make modes` from fresh runs. Do not edit it by hand.\n\n"

    append text "1. Conditions\n-------------\n\n"
    append text "The regulator was run in the high range at tt, ss_cold and ff_hot, with the 100 nF capacitor at an ESR of 20 mOhm. "
    append text "The load and input steps start at 40 us, well after the wake-up from EN at 1 us, and each edge takes 1 us. "
    append text "The benches and their conditions are the following.\n\n"
    append text [crossings::rst_table "20 40 40" {Bench Change Conditions} {
        {load_release "Load from 10 to 0.1 mA" "Corner's input"}
        {load_onset   "Load from 0 to 10 mA"   "Corner's input"}
        {line_step    "Input from 2.2 to 3.0 V and, 30 us later, back to 2.2 V" "10 mA, EN following the input"}
        {supply_ramp  "Input ramped from 0 to the corner's input over 1 ms" "1 mA, EN tied to VIN through its 1 kOhm"}
    }] \n

    append text "2. Results\n----------\n\n"
    append text "The excursion is the largest distance of the output, either way, from the level settled before the change. "
    append text "The shift is the settled level after the change less the level before it, and the settling time runs from the start of the edge to the last entry into $band % of the level after. "
    append text "The regulator must be alive before and after each change, with the output between $measure::vout_low and $measure::vout_high V and the bias current above $bias uA, or the run is failed. "
    append text "For the ramp, the peak is held against $measure::vout_high V, and the final level is given only where the output ends regulated. "
    append text "The core column gives the netlist of the core that the run simulated, read from the run folder. The gate buffer, pass device and divider are always schematic.\n\n"
    append text "The figures are given in the table below.\n\n"

    set rows {}
    foreach result $results {
        lappend rows {*}[rows $result]
    }
    append text [crossings::rst_table "12 20 8 14 8 8 10 10 10" \
                     {Bench Change Corner {Excursion (mV)} {Shift (mV)} {Settling (us)} {Peak (V)} {Final (V)} Core} $rows] \n

    append text "The runs were made with the commands below, one a bench and corner.\n\n"
    foreach result $results {
        append text "* ``[dict get $result command]``\n"
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ==============================================================================
# Main
# ==============================================================================

proc modes::main {} {
    variable corners
    variable document

    set results {}
    set failed {}
    foreach bench [benches] {
        foreach corner $corners {
            set result [run $bench $corner]
            lappend results $result
            if {[dict exists $result reason]} {
                lappend failed "$bench at $corner ([dict get $result reason])"
            }
        }
    }
    write $results $document
    puts "wrote $document"
    if {[llength $failed] > 0} {
        error "[llength $failed] of [llength $results] runs failed: [join $failed {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file normalize [file join [file dirname [info script]] ..]]
    if {$argv eq "--report"} {
        set modes::rerun 0
    } elseif {$argv ne ""} {
        puts stderr "usage: tclsh scripts/modes.tcl ?--report?"
        exit 2
    }
    if {[catch modes::main message]} {
        puts stderr "make modes: $message"
        exit 1
    }
}
