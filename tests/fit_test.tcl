# ------------------------------------------------------------------------------
# fit_test.tcl  cases for the model's fit and its bench
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fit]
source [file join $root tests listed.tcl]
source [file join $root model bench.tcl]

# ==============================================================================
# Expectations
# ==============================================================================

# A case holds one line "call PROC ARG..." and then expectations:
# "NAME = VALUE TOLERANCE", "NAME is TEXT" or "error ?PATTERN?".
proc parse_expect {path} {
    set action ""
    set figures {}
    set texts {}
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
        if {$word eq "call"} {
            if {$action ne ""} {
                error "$path: more than one call"
            }
            set action $rest
        } elseif {$word eq "error"} {
            set want_error 1
            set error_pattern $rest
        } elseif {[regexp {^(\S+)\s*=\s*(\S+)\s+(\S+)$} $line -> name value tolerance]} {
            dict set figures $name [list $value $tolerance]
        } elseif {[regexp {^(\S+)\s+is\s+(\S+)$} $line -> name value]} {
            dict set texts $name $value
        } else {
            error "$path: cannot read \"$line\""
        }
    }
    if {$action eq ""} {
        error "$path: no call line"
    }
    if {!$want_error && [dict size $figures] + [dict size $texts] == 0} {
        error "$path: nothing expected"
    }
    return [dict create action $action figures $figures texts $texts \
                want_error $want_error pattern $error_pattern]
}

proc close_enough {name got value tolerance} {
    if {![string is double -strict $got]} {
        error "$name is \"$got\", expected $value"
    }
    if {!(abs($got - $value) <= $tolerance)} {
        error "$name = $got, expected $value within $tolerance"
    }
}

# Arguments @FILE:COLUMN become the column, %FILE the path in the case folder
# and <FILE the file's text.
proc call_arguments {folder words} {
    set result {}
    foreach word $words {
        if {[regexp {^@([^:]+):(.+)$} $word -> file column]} {
            set table [measure::read_table [file join $folder $file] [list $column]]
            lappend result [dict get $table $column]
        } elseif {[string index $word 0] eq "%"} {
            lappend result [file join $folder [string range $word 1 end]]
        } elseif {[string index $word 0] eq "<"} {
            set chan [open [file join $folder [string range $word 1 end]] r]
            lappend result [read $chan]
            close $chan
        } else {
            lappend result $word
        }
    }
    return $result
}

# Result fields: "value" is the whole result, any other name a dict entry.
proc result_field {result name} {
    if {$name eq "value"} {
        return $result
    }
    if {![dict exists $result $name]} {
        error "no $name in the result"
    }
    return [dict get $result $name]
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
        close_enough $name [result_field $result $name] {*}$expected
    }
    dict for {name expected} [dict get $expect texts] {
        set got [result_field $result $name]
        if {$got ne $expected} {
            error "$name is \"$got\", expected \"$expected\""
        }
    }
}

# ==============================================================================
# Main
# ==============================================================================

proc run_case {folder} {
    set expect [parse_expect [file join $folder expect.txt]]
    run_call $folder [dict get $expect action] $expect
}

run_listed fit_test $cases run_case
