# ------------------------------------------------------------------------------
# crossings.tcl  crossing and RANGE-change runs, written to doc
# ------------------------------------------------------------------------------

namespace eval crossings {
    variable config   benches/crossings.toml
    variable benches  {regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good}
    variable corners  {ss_hot ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high tt_rc_high tt_rc_low}
    variable ci_corners {tt ss_cold ff_hot}
    variable out      build/crossings
    variable document doc/crossings.rst
    variable rerun    1
}

# ==============================================================================
# Reading signoff's tables and the measures' logs
# ==============================================================================

proc crossings::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a spec/table.md as a list of dicts with about, limit, worst, unit,
# where and status.
proc crossings::read_table {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    if {[string trim [lindex $lines 0]] ne $header} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path: cannot read \"$line\""
        }
        lassign $cells about limit worst unit where least greatest status
        if {$worst ne "" && ![string is double -strict $worst]} {
            error "$path: worst figure \"$worst\" is not a number"
        }
        lappend rows [dict create about $about limit $limit worst $worst \
                          unit $unit where $where status $status]
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# Figures printed as "name = number" in a run's post.log. A withheld figure
# or an unreadable line is an error.
proc crossings::read_figures {path names} {
    set figures {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^withheld: (\S+), (.*)$} $line -> name reason]} {
            error "$path: $name withheld ($reason)"
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: cannot read \"$line\""
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    return $figures
}

# Conditions of each [[corner]] in the configuration, as a dict of dicts.
proc crossings::read_corners {path} {
    set corners {}
    set inside 0
    foreach line [concat [split [read_text $path] \n] {{}}] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            set inside 1
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        } elseif {$inside && $line eq ""} {
            dict set corners [dict get $current name] $current
            set inside 0
        }
    }
    return $corners
}

# ==============================================================================
# Runs
# ==============================================================================

# With --report, the runs already in build/crossings are read again and only
# the document is written.
proc crossings::simulate {arguments} {
    variable config
    variable rerun
    set command [list signoff sim $config {*}$arguments]
    if {!$rerun} {
        return [join $command]
    }
    # A run that misses a row exits non-zero and is still written to the
    # record, so an old table must not stand in for one that was not written.
    set at [lsearch -exact $arguments --out]
    if {$at < 0} {
        error "no --out folder in: [join $arguments]"
    }
    set out [lindex $arguments $at+1]
    file delete -force [file join $out spec table.md]
    puts [join $command]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr}] && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "could not run: [join $command]"
    }
    return [join $command]
}

# ==============================================================================
# Document
# ==============================================================================

proc crossings::rst_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * -" : "     -"}]
            if {$cell ne ""} {
                append text " " $cell
            }
            append text \n
            set first 0
        }
    }
    return $text
}

# Netlist of the core that a run simulated: "extracted" or "schematic"
proc crossings::core_netlist {folder} {
    set extracted [file join $folder netlists fusrail_core.spice]
    set schematic [file join $folder netlists fusrail_core.schematic.spice]
    if {[file exists $extracted]} {
        set header [lindex [split [read_text $extracted] \n] 0]
        if {![string match "*extracted*" $header]} {
            error "$extracted: no extraction header"
        }
        return extracted
    }
    if {[file exists $schematic]} {
        return schematic
    }
    error "$folder holds no netlist of fusrail_core"
}

proc crossings::mark {row source} {
    set status [dict get $row status]
    set worst  [dict get $row worst]
    if {$worst eq ""} {
        return "no value ($status)"
    }
    set text "$worst ($source)"
    if {![string match "met*" $status]} {
        append text ", **missed**"
    }
    if {[string match "*(stretch)*" $status]} {
        append text ", stretch row"
    }
    return $text
}

proc crossings::write {tables sources commands changes change_command change_source} {
    variable corners
    variable config
    variable document

    set text "Crossings and RANGE changes\n===========================\n\n"
    append text "This file is written by `make crossings` from fresh runs. Do not edit it by hand.\n\n"

    append text "1. Crossings\n------------\n\n"
    append text "The short benches were run once, without mismatch samples, at each crossing of process, input, temperature and passives that the CI corners leave out. "
    append text "Each cell gives the worst figure of the row at that corner, marked with the netlist of the core that the run simulated (its schematic, or its extracted layout). The gate buffer, pass device and divider are always schematic. "
    append text "The crossings are the following.\n\n"
    set conditions [read_corners $config]
    set rows {}
    foreach corner $corners {
        set values [dict get $conditions $corner]
        set passives [expr {[dict exists $values res] ? "res [dict get $values res], cap [dict get $values cap]" : "typical"}]
        lappend rows [list $corner [dict get $values process] "[dict get $values vdd] V" "[dict get $values temp] C" $passives]
    }
    append text [rst_table "20 20 20 20 20" {Corner Process Input Temperature Passives} $rows] \n
    append text "The runs were made with the commands below, one a corner.\n\n"
    foreach corner $corners {
        append text "* ``[dict get $commands $corner]``\n"
    }
    append text \n
    append text "The table gives the row, its limit and the worst figure at each crossing.\n\n"

    set abouts {}
    foreach corner $corners {
        foreach row [dict get $tables $corner] {
            set about [dict get $row about]
            if {$about ni $abouts} {
                lappend abouts $about
            }
            dict set cell $about $corner [mark $row [dict get $sources $corner]]
            dict set limits $about "[dict get $row limit] [dict get $row unit]"
        }
    }
    set rows {}
    foreach about $abouts {
        set line [list $about [dict get $limits $about]]
        foreach corner $corners {
            lappend line [expr {[dict exists $cell $about $corner] ? [dict get $cell $about $corner] : "not run"}]
        }
        lappend rows $line
    }
    set widths "24 10[string repeat { 9} [llength $corners]]"
    append text [rst_table $widths [list Row Limit {*}$corners] $rows] \n

    append text "2. RANGE changes under load\n---------------------------\n\n"
    append text "RANGE was flipped at 1 mA after the output had settled, in each direction, with ``$change_command``, on the $change_source core. "
    append text "The excursion is the largest distance from the output before the flip, the shift is the change of the regulated level, "
    append text "and the settling time runs from the flip to the last entry into 0.1 % of the final output.\n\n"
    append text [rst_table "16 16 16 16 16" {Corner Direction {Excursion (mV)} {Shift (mV)} {Settling (us)}} $changes]
    file mkdir [file dirname $document]
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $document"
}

# ==============================================================================
# Main
# ==============================================================================

proc crossings::main {} {
    variable benches
    variable corners
    variable ci_corners
    variable out

    set tables {}
    set sources {}
    set commands {}
    foreach corner $corners {
        set folder [file join $out $corner]
        dict set commands $corner [simulate [list {*}$benches --corner $corner --samples 0 --out $folder]]
        dict set tables $corner [read_table [file join $folder spec table.md]]
        dict set sources $corner [core_netlist $folder]
    }

    set folder [file join $out range_change]
    set change_command [simulate [list range_change --corner [join $ci_corners ,] --at range=0,1 --out $folder]]
    set changes {}
    foreach corner $ci_corners {
        foreach range {0 1} direction {{low to high} {high to low}} {
            set runs [glob -nocomplain -type d [file join $folder spec range_change ${corner}_range_${range}*]]
            if {[llength $runs] != 1} {
                error "expected one range_change run at $corner range $range, found [llength $runs]"
            }
            set figures [read_figures [file join [lindex $runs 0] post.log] {excursion_mv shift_mv t_settle_us}]
            lappend changes [list $corner $direction \
                                 [format %.1f [dict get $figures excursion_mv]] \
                                 [format %.1f [dict get $figures shift_mv]] \
                                 [format %.2f [dict get $figures t_settle_us]]]
        }
    }
    set change_source [core_netlist $folder]
    write $tables $sources $commands $changes $change_command $change_source
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file normalize [file join [file dirname [info script]] ..]]
    if {$argv eq "--report"} {
        set crossings::rerun 0
    } elseif {$argv ne ""} {
        puts stderr "usage: tclsh scripts/crossings.tcl ?--report?"
        exit 2
    }
    if {[catch crossings::main message]} {
        puts stderr "make crossings: $message"
        exit 1
    }
}
