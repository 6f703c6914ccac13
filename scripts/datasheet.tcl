# ------------------------------------------------------------------------------
# datasheet.tcl  electrical table of the datasheet from a sign-off run
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval datasheet {
    variable configs  {signoff/fusrail.limits.toml signoff/fusrail.toml}
    variable run      build/signoff/fusrail
    variable command  "signoff run signoff/fusrail.toml"
    variable document doc/datasheet.rst
    variable corners  {tt ss_cold ff_hot}
    variable begin    ".. electrical table begin"
    variable end      ".. electrical table end"
    variable wake     {t_wake_model_us t_wake_transistor_us wake_error_pct}
    variable readme   README.md
}

# ==============================================================================
# Inputs
# ==============================================================================

# One CSV line as a list of fields; double quotes may hold commas.
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $i+1] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in \"$line\""
    }
    lappend fields $field
    return $fields
}

# Values of a spec/values.csv as a dict: row name to a list of {corner value}.
proc datasheet::read_values {path} {
    set lines [split [string trim [crossings::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set values {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [split_csv $line]
        if {[llength $fields] != 5} {
            error "$path line $count: [llength $fields] fields, expected 5"
        }
        lassign $fields name where value
        if {![string is double -strict $value]} {
            error "$path line $count: value \"$value\" is not a number"
        }
        set corner [lindex [split $where] 0]
        if {$corner eq ""} {
            error "$path line $count: no corner"
        }
        dict lappend values $name [list $corner $value]
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# [[spec]] entries of the configurations as a dict by name, with about, min,
# max, unit and stretch. Inline tables and lists are skipped.
proc datasheet::read_specs {paths} {
    set specs {}
    foreach path $paths {
        set inside 0
        foreach line [concat [split [crossings::read_text $path] \n] {{[[end]]}}] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} {
                    if {![dict exists $current name]} {
                        error "$path: a \[\[spec\]\] without a name"
                    }
                    dict set specs [dict get $current name] $current
                }
                set inside [expr {$line eq {[[spec]]}}]
                set current {stretch false unit {}}
            } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                if {[regexp {^"(.*)"$} $value -> text]} {
                    dict set current $key $text
                } elseif {[string is double -strict $value] || $value in {true false}} {
                    dict set current $key $value
                }
            }
        }
    }
    return $specs
}

# Status of each row in a spec/table.md, by its about text.
proc datasheet::read_status {path} {
    set status {}
    foreach row [crossings::read_table $path] {
        dict set status [dict get $row about] [dict get $row status]
    }
    return $status
}

# ==============================================================================
# Figures
# ==============================================================================

# Least, typical and greatest of a row's values over the corners. Typical is
# the value at tt that lies nearest its limit, or farthest from the middle of
# a two-sided limit.
proc datasheet::summary {spec values corners} {
    set all {}
    set typical {}
    foreach pair $values {
        lassign $pair corner value
        if {$corner ni $corners} {
            continue
        }
        lappend all $value
        if {$corner eq "tt"} {
            lappend typical $value
        }
    }
    if {[llength $all] == 0} {
        error "[dict get $spec name]: no value at [join $corners {, }]"
    }
    set least    [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]

    return [list $least [worst $spec $typical] $greatest]
}

# The value nearest the row's limit, or farthest from the middle of a
# two-sided limit; empty for no values.
proc datasheet::worst {spec values} {
    if {[llength $values] == 0} {
        return ""
    }
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set middle [expr {0.5 * ([dict get $spec min] + [dict get $spec max])}]
        set result [lindex $values 0]
        foreach value $values {
            if {abs($value - $middle) > abs($result - $middle)} {
                set result $value
            }
        }
        return $result
    }
    if {$has_min} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

proc datasheet::number {value} {
    if {$value eq ""} {
        return "--"
    }
    return [format %.4g $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "min [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "max [dict get $spec max]"
    }
    return [join $parts ", "]
}

# ==============================================================================
# Table
# ==============================================================================

proc datasheet::table {specs values status source} {
    variable corners
    set rows {}
    dict for {name spec} $specs {
        set about [dict get $spec about]
        set kind [expr {[string match model* $name] ? "model" : "$source core"}]
        if {[dict get $spec stretch]} {
            append about " (stretch)"
        }
        if {![dict exists $values $name]} {
            set state [expr {[dict exists $status [dict get $spec about]] ? [dict get $status [dict get $spec about]] : "not run"}]
            lappend rows [list $name $about -- -- -- [dict get $spec unit] [limit $spec] "no value ($state)"]
            continue
        }
        lassign [summary [dict merge $spec [list name $name]] [dict get $values $name] $corners] least typ greatest
        set mark $kind
        if {[dict exists $status [dict get $spec about]]} {
            set state [dict get $status [dict get $spec about]]
            if {![string match met* $state]} {
                append mark ", **missed**"
            }
        } else {
            error "$name: no status in the run's table"
        }
        lappend rows [list $name $about [number $least] [number $typ] [number $greatest] \
                          [dict get $spec unit] [limit $spec] $mark]
    }
    return [crossings::rst_table "12 30 8 8 8 6 12 16" \
                {Row Parameter Min Typ Max Unit Limit Source} $rows]
}

# ==============================================================================
# Model
# ==============================================================================

# Parameters of a fit file as a list of {name value unit}, in file order.
proc datasheet::read_fit {path} {
    set parameters {}
    set count 0
    foreach line [split [crossings::read_text $path] \n] {
        incr count
        if {![string match "`define*" [string trim $line]]} {
            continue
        }
        if {![regexp {^\s*`define\s+FUSRAIL_(\w+)\s+(\S+)\s*//\s*([^,]*)} $line -> name value unit]} {
            error "$path line $count: cannot read \"$line\""
        }
        if {[regexp {^"(.*)"$} $value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path line $count: value \"$value\" is not a number"
        }
        lappend parameters [list $name $value [string trim $unit]]
    }
    if {[llength $parameters] == 0} {
        error "$path: no parameters"
    }
    return $parameters
}

# The model bench's figures printed in a run's command.log.
proc datasheet::read_wake {path} {
    variable wake
    set figures {}
    foreach line [split [crossings::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name is \"$value\", not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $wake {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    return $figures
}

# One row a parameter and a wake-up figure, one column a corner.
proc datasheet::model_table {folders} {
    variable corners
    variable wake
    set fits {}
    set figures {}
    foreach corner $corners {
        set folder [dict get $folders $corner]
        dict set fits $corner [read_fit [file join $folder fusrail_ldo_fit.svh]]
        dict set figures $corner [read_wake [file join $folder command.log]]
    }

    set rows {}
    set names [lmap parameter [dict get $fits tt] {lindex $parameter 0}]
    foreach parameter [dict get $fits tt] {
        lassign $parameter name value unit
        set row [list $name $unit]
        foreach corner $corners {
            set found [lsearch -exact -index 0 -inline [dict get $fits $corner] $name]
            if {$found eq ""} {
                error "no $name in the fit at $corner"
            }
            lappend row [format %.4g [lindex $found 1]]
        }
        lappend rows $row
    }
    foreach name $wake unit {us us %} {
        set row [list $name $unit]
        foreach corner $corners {
            lappend row [format %.4g [dict get $figures $corner $name]]
        }
        lappend rows $row
    }
    return [crossings::rst_table "34 14 17 17 18" [list Parameter Unit {*}$corners] $rows]
}

# The model bench's run folder at each corner of a sign-off run.
proc datasheet::model_folders {run} {
    variable corners
    set folders {}
    foreach corner $corners {
        set found [glob -nocomplain -type d [file join $run spec model $corner]]
        if {[llength $found] != 1} {
            error "no model run at $corner in [file join $run spec model]"
        }
        dict set folders $corner [lindex $found 0]
    }
    return $folders
}

# ==============================================================================
# README
# ==============================================================================

# Markdown table of each row's worst figure at each corner.
proc datasheet::corner_table {specs values status source} {
    variable corners
    set text "| Row | Limit | [join $corners { | }] | Source |\n"
    append text "|-----|-------|[string repeat ------|  [llength $corners]]--------|\n"
    dict for {name spec} $specs {
        set about [dict get $spec about]
        if {[dict get $spec stretch]} {
            append about " (stretch)"
        }
        set cells [list $about [string trim "[limit $spec] [dict get $spec unit]"]]
        foreach corner $corners {
            set here {}
            if {[dict exists $values $name]} {
                foreach pair [dict get $values $name] {
                    if {[lindex $pair 0] eq $corner} {
                        lappend here [lindex $pair 1]
                    }
                }
            }
            lappend cells [number [worst $spec $here]]
        }
        set mark [expr {[string match model* $name] ? "model" : "$source core"}]
        if {![dict exists $status [dict get $spec about]]} {
            append mark ", **not run**"
        } elseif {![string match met* [dict get $status [dict get $spec about]]]} {
            append mark ", **missed**"
        }
        lappend cells $mark
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Replaces the lines between the markers of a document.
proc datasheet::splice {path text {begin ""} {end ""}} {
    if {$begin eq ""} {
        set begin $datasheet::begin
        set end   $datasheet::end
    }
    set lines [split [crossings::read_text $path] \n]
    set first [lsearch -exact $lines $begin]
    set last  [lsearch -exact $lines $end]
    if {$first < 0 || $last < $first} {
        error "$path: no \"$begin\" ... \"$end\" block"
    }
    set result [concat [lrange $lines 0 $first] [list "" [string trimright $text \n] ""] [lrange $lines $last end]]
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
}

proc datasheet::main {} {
    variable configs
    variable run
    variable command
    variable document

    set specs  [read_specs $configs]
    set values [read_values [file join $run spec values.csv]]
    set status [read_status [file join $run spec table.md]]
    set source [crossings::core_netlist $run]
    set text "Generated by ``tclsh scripts/datasheet.tcl`` from ``$command`` ($source core). Do not edit by hand.\n\n"
    append text [table $specs $values $status $source]
    splice $document $text

    set text "Generated by ``tclsh scripts/datasheet.tcl`` from ``$command``: the fit and the model bench at each corner ($source core). Do not edit by hand.\n\n"
    append text [model_table [model_folders $run]]
    splice $document $text ".. model table begin" ".. model table end"

    variable readme
    set text "Generated by `tclsh scripts/datasheet.tcl` from `$command`. Do not edit by hand.\n\n"
    append text [corner_table $specs $values $status $source]
    splice $readme $text "<!-- results table begin -->" "<!-- results table end -->"
    puts "wrote the electrical and model tables of $document and the results table of $readme"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file normalize [file join [file dirname [info script]] ..]]
    if {[catch datasheet::main message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
