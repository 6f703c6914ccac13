# ------------------------------------------------------------------------------
# measure_test.tcl  cases for the measurement library and post script
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measure]
set post  [file join $root benches post.tcl]
source [file join $root tests listed.tcl]
source [file join $root benches measure.tcl]

# ==============================================================================
# Expectations
# ==============================================================================

# A case holds one action line (bench NAME, or call PROC ARG...) and then
# expectations: "NAME = VALUE TOLERANCE", "withheld ?NAME?", "error ?PATTERN?".
# A bench figure printed more than once is given once for each time, in order.
proc parse_expect {path} {
    set action ""
    set figures {}
    set withheld {}
    set all_withheld 0
    set error_pattern ""
    set want_error 0

    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set word [lindex [regexp -inline {^\S+} $line] 0]
        set rest [string trim [string range $line [string length $word] end]]
        switch -- $word {
            bench - call {
                if {$action ne ""} {
                    error "$path: more than one action"
                }
                set action [list $word $rest]
            }
            withheld {
                if {$rest eq ""} {
                    set all_withheld 1
                } else {
                    lappend withheld $rest
                }
            }
            error {
                set want_error 1
                set error_pattern $rest
            }
            default {
                if {![regexp {^(\S+)\s*=\s*(\S+)\s+(\S+)$} $line -> name value tolerance]} {
                    error "$path: cannot read \"$line\""
                }
                dict lappend figures $name [list $value $tolerance]
            }
        }
    }
    if {$action eq ""} {
        error "$path: no bench or call line"
    }
    return [dict create action $action figures $figures withheld $withheld \
                all_withheld $all_withheld want_error $want_error pattern $error_pattern]
}

proc close_enough {name got value tolerance} {
    if {![string is double -strict $got]} {
        error "$name is \"$got\", expected $value"
    }
    if {!(abs($got - $value) <= $tolerance)} {
        error "$name = $got, expected $value within $tolerance"
    }
}

# ==============================================================================
# Bench cases
# ==============================================================================

proc run_bench {folder bench expect} {
    global post
    set ::env(SIGNOFF_DIR) $folder
    close [file tempfile error_file]
    set failed [catch {exec [info nameofexecutable] $post $bench 2> $error_file} output]
    set chan [open $error_file r]
    set stderr_text [string trim [read $chan]]
    close $chan
    file delete $error_file

    if {[dict get $expect want_error]} {
        if {!$failed} {
            error "exit 0, expected an error"
        }
        if {$stderr_text eq ""} {
            error "error exit without a message on stderr"
        }
        set pattern [dict get $expect pattern]
        if {$pattern ne "" && ![string match -nocase $pattern $stderr_text]} {
            error "message \"$stderr_text\" does not match \"$pattern\""
        }
        return
    }
    if {$failed} {
        error "exit non-zero: $stderr_text"
    }

    set printed {}
    set withheld_lines {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict lappend printed $name $value
        } elseif {[string match "withheld:*" $line]} {
            lappend withheld_lines $line
        } else {
            error "unexpected line \"$line\""
        }
    }

    if {[dict get $expect all_withheld]} {
        if {[dict size $printed] > 0} {
            error "printed [dict keys $printed], expected every figure withheld"
        }
        if {[llength $withheld_lines] == 0} {
            error "no withheld line"
        }
        return
    }
    foreach name [dict get $expect withheld] {
        if {[dict exists $printed $name]} {
            error "$name printed, expected it withheld"
        }
        if {[lsearch -glob $withheld_lines "withheld: $name,*"] < 0} {
            error "no withheld line for $name"
        }
    }
    dict for {name expected} [dict get $expect figures] {
        if {![dict exists $printed $name]} {
            error "$name not printed"
        }
        set values [dict get $printed $name]
        if {[llength $values] != [llength $expected]} {
            error "$name printed [llength $values] times, expected [llength $expected]"
        }
        set index 0
        foreach value $values pair $expected {
            incr index
            set label [expr {[llength $expected] > 1 ? "$name ($index)" : $name}]
            close_enough $label $value {*}$pair
        }
    }
    foreach name [dict keys $printed] {
        if {![dict exists [dict get $expect figures] $name]} {
            error "unexpected figure $name"
        }
    }
}

# ==============================================================================
# Library cases
# ==============================================================================

# Arguments @FILE:COLUMN become the column, %FILE the path in the case folder.
proc call_arguments {folder words} {
    set result {}
    foreach word $words {
        if {[regexp {^@([^:]+):(.+)$} $word -> file column]} {
            set table [measure::read_table [file join $folder $file] [list $column]]
            lappend result [dict get $table $column]
        } elseif {[string index $word 0] eq "%"} {
            lappend result [file join $folder [string range $word 1 end]]
        } else {
            lappend result $word
        }
    }
    return $result
}

# Result fields: "value" is the whole result, "key" a dict entry, "key.count"
# its length and "key.i.j" an element of it.
proc result_field {result name} {
    if {$name eq "value"} {
        return $result
    }
    set parts [split $name .]
    set value [dict get $result [lindex $parts 0]]
    if {[lindex $parts 1] eq "count"} {
        return [llength $value]
    }
    return [lindex $value {*}[lrange $parts 1 end]]
}

proc run_call {folder words expect} {
    set arguments [call_arguments $folder $words]
    set failed [catch {uplevel #0 $arguments} result]

    if {[dict get $expect want_error]} {
        if {!$failed} {
            error "returned \"$result\", expected an error"
        }
        set pattern [dict get $expect pattern]
        if {$pattern ne "" && ![string match -nocase $pattern $result]} {
            error "message \"$result\" does not match \"$pattern\""
        }
        return
    }
    if {$failed} {
        error "error: $result"
    }
    dict for {name expected} [dict get $expect figures] {
        if {[llength $expected] != 1} {
            error "$name expected more than once"
        }
        close_enough $name [result_field $result $name] {*}[lindex $expected 0]
    }
}

# ==============================================================================
# Main
# ==============================================================================

proc run_case {folder} {
    set expect [parse_expect [file join $folder expect.txt]]
    lassign [dict get $expect action] kind rest
    if {$kind eq "bench"} {
        run_bench $folder $rest $expect
    } else {
        run_call $folder $rest $expect
    }
}

run_listed measure_test $cases run_case
