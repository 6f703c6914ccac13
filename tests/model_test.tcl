# ------------------------------------------------------------------------------
# model_test.tcl  known answers of the model through its wake harness
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set build [file join $root build model_test harness]
source [file join $root tests listed.tcl]
source [file join $root benches measure.tcl]
cd $root

# ==============================================================================
# Expectations
# ==============================================================================

# A case holds "run PLUSARGS", optionally "fit CASE" to take another case's
# parameter file, and then "NAME = VALUE TOLERANCE" lines or "error compile"
# or "error run ?PATTERN?". A testbench case holds "testbench" in place of the
# run line, optionally "replace {OLD} {NEW}" to change the model's source, and
# "check NAME pass|miss" lines for the verdicts of both simulators.
proc parse_expect {path} {
    set expect [dict create run "" fit "" figures {} error "" pattern "" \
                    testbench 0 replace {} checks {}]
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
            run - fit {
                dict set expect $word $rest
            }
            testbench {
                dict set expect testbench 1
            }
            replace {
                if {[catch {llength $rest} length] || $length != 2} {
                    error "$path: replace needs {OLD} {NEW}, not \"$rest\""
                }
                dict set expect replace $rest
            }
            check {
                if {![regexp {^(\S+)\s+(pass|miss)$} $rest -> name verdict]} {
                    error "$path: check needs NAME pass|miss, not \"$rest\""
                }
                dict set expect checks $name $verdict
            }
            error {
                set kind [lindex [regexp -inline {^\S+} $rest] 0]
                if {$kind ni {compile run}} {
                    error "$path: error must be compile or run, not \"$rest\""
                }
                dict set expect error $kind
                dict set expect pattern [string trim [string range $rest [string length $kind] end]]
            }
            default {
                if {![regexp {^(\S+)\s*=\s*(\S+)\s+(\S+)$} $line -> name value tolerance]} {
                    error "$path: cannot read \"$line\""
                }
                dict set expect figures $name [list $value $tolerance]
            }
        }
    }
    if {[dict get $expect testbench]} {
        if {[dict size [dict get $expect checks]] == 0} {
            error "$path: a testbench case needs check lines"
        }
    } elseif {[dict get $expect run] eq ""} {
        error "$path: no run line"
    }
    return $expect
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
# Figures of the wake table
# ==============================================================================

# The wake-up follows the transistor bench: EN's 50 % crossing to the last
# entry within 1 % of the mean of the last 2 us.
proc figure {table name} {
    set times [dict get $table time]
    set vout  [dict get $table v(vout)]
    set iin   [dict get $table i(vin)]
    set end   [lindex $times end]
    set final [measure::mean $times $vout [expr {$end - 2e-6}] $end]
    switch -- $name {
        t_wake_us {
            set enable [dict get $table v(en)]
            set high   [measure::extreme $times $enable [lindex $times 0] $end max]
            set t_en   [measure::cross $times $enable [expr {0.5 * $high}] rise]
            return [expr {1e6 * [measure::settle $times $vout $final 0.01 $t_en]}]
        }
        vout_end_v {
            return [lindex $vout end]
        }
        iin_end_ma {
            return [expr {1e3 * [lindex $iin end]}]
        }
        iin_off_ua {
            return [expr {1e6 * [measure::mean $times $iin 0.1e-6 0.9e-6]}]
        }
        inrush_ma {
            return [expr {1e3 * [measure::extreme $times $iin [lindex $times 0] $end max]}]
        }
        charge_ma {
            set t_low  [measure::cross $times $vout [expr {0.2 * $final}] rise]
            set t_high [measure::cross $times $vout [expr {0.8 * $final}] rise]
            return [expr {1e3 * [measure::mean $times $iin $t_low $t_high]}]
        }
    }
    error "unknown figure $name"
}

# ==============================================================================
# Cases
# ==============================================================================

# Returns "" or the compiler's message.
proc compile {fitdir folder} {
    set status [catch {
        exec iverilog -g2012 -Wall -I $fitdir -o [file join $folder wake.vvp] \
            model/fusrail_ldo.sv model/fusrail_ldo_wake.sv 2>@1
    } message]
    if {$status} {
        return [string trim $message]
    }
    if {[regexp -nocase {warning} $message]} {
        return [string trim $message]
    }
    return ""
}

# Runs the testbench in both simulators, on the model changed as the case
# says, and compares each expected verdict.
proc run_testbench {fitdir out expect} {
    global root
    set arguments [list $fitdir]
    if {[llength [dict get $expect replace]] == 2} {
        lassign [dict get $expect replace] old new
        set chan [open [file join $root model fusrail_ldo.sv] r]
        set text [read $chan]
        close $chan
        set found [expr {([string length $text] - [string length [string map [list $old ""] $text]])
                         / max(1, [string length $old])}]
        if {$found != 1} {
            error "the model holds \"$old\" $found times, expected once"
        }
        # the copy keeps the module's file name, which Verilator checks
        set model [file join $out fusrail_ldo.sv]
        set chan [open $model w]
        puts -nonewline $chan [string map [list $old $new] $text]
        close $chan
        lappend arguments $model
    }

    catch {exec tclsh [file join $root model test.tcl] {*}$arguments 2>@1} output
    dict for {check verdict} [dict get $expect checks] {
        foreach simulator {icarus verilator} {
            set lines [regexp -all -inline -line "^$simulator: (?:pass|miss) $check\\M.*\$" $output]
            if {[llength $lines] != 1} {
                error "$simulator gave [llength $lines] lines for $check, expected one: $output"
            }
            if {![string match "$simulator: $verdict *" [lindex $lines 0]]} {
                error "expected $verdict: [lindex $lines 0]"
            }
        }
    }
}

proc run_case {folder expect} {
    global cases build
    set name   [file tail $folder]
    set fitdir $folder
    if {[dict get $expect fit] ne ""} {
        set fitdir [file join $cases [dict get $expect fit]]
    }
    set out [file join $build $name]
    file delete -force $out
    file mkdir $out

    if {[dict get $expect testbench]} {
        run_testbench $fitdir $out $expect
        return
    }

    set message [compile $fitdir $out]
    if {[dict get $expect error] eq "compile"} {
        if {$message eq ""} {
            error "compiled, expected a compile error"
        }
        # the runner must stop on the same file
        if {![catch {exec tclsh model/test.tcl $fitdir 2>@1} output]} {
            error "model/test.tcl passed, expected it to fail"
        }
        if {![regexp {FAIL compile|no fusrail_ldo_fit.svh} $output]} {
            error "model/test.tcl failed without naming the compile: $output"
        }
        return
    }
    if {$message ne ""} {
        error "compile: $message"
    }

    set table_path [file join $out model_wake.txt]
    set status [catch {
        exec vvp -n [file join $out wake.vvp] {*}[dict get $expect run] +out=$table_path 2>@1
    } output]
    if {[dict get $expect error] eq "run"} {
        if {!$status} {
            error "ran, expected a run error"
        }
        set pattern [dict get $expect pattern]
        if {$pattern ne "" && ![string match -nocase "*$pattern*" $output]} {
            error "message \"$output\" does not match \"$pattern\""
        }
        return
    }
    if {$status} {
        error "run: $output"
    }

    set table [measure::read_table $table_path {v(vout) i(vin) v(en)}]
    dict for {figure_name expected} [dict get $expect figures] {
        close_enough $figure_name [figure $table $figure_name] {*}$expected
    }
}

# ==============================================================================
# Main
# ==============================================================================

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "model_test: $tool is not installed"
        exit 1
    }
}

proc run_folder {folder} {
    run_case $folder [parse_expect [file join $folder expect.txt]]
}

run_listed model_test $cases run_folder
