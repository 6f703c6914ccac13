# ------------------------------------------------------------------------------
# test.tcl  model testbench in Icarus and Verilator
# ------------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set checks  {wake_up en_cycle wake_up_low full_load_high full_load_low load_step burst no_unknown}
set timeout 900

# A second argument puts another model source in place of the project's, so
# that a test can show the testbench catching a faulty model.
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh model/test.tcl FITDIR ?MODEL?"
    exit 2
}
set fitdir [file normalize [lindex $argv 0]]
set model  [file join $root model fusrail_ldo.sv]
if {[llength $argv] == 2} {
    set model [file normalize [lindex $argv 1]]
}
set sources [list $model [file join $root model fusrail_ldo_tb.sv]]
cd $root

# ==============================================================================
# Inputs
# ==============================================================================

set fit [file join $fitdir fusrail_ldo_fit.svh]
if {![file isfile $fit]} {
    puts stderr "model test: no fusrail_ldo_fit.svh in $fitdir"
    exit 1
}
if {![file isfile $model]} {
    puts stderr "model test: no model source $model"
    exit 1
}

source [file join tests listed.tcl]
set misses_path [file join tests cases model misses.txt]
if {[catch {listed_misses $misses_path} misses]} {
    puts stderr "model test: $misses"
    exit 1
}

# ==============================================================================
# Simulators
# ==============================================================================

# Runs a command with its output in a log; returns "" or the reason it failed.
proc run_logged {log command} {
    set status [catch {exec {*}$command > $log 2>@1} message options]
    if {!$status} {
        return ""
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set exit [lindex $code 2]
        if {$exit == 124} {
            return "timed out"
        }
        return "exit $exit"
    }
    return $message
}

proc read_log {log} {
    if {![file exists $log]} {
        return ""
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    return $text
}

proc show_tail {prefix log} {
    foreach line [lrange [split [string trimright [read_log $log]] \n] end-19 end] {
        puts "$prefix: | $line"
    }
}

proc compile {simulator folder} {
    global fitdir sources
    set log [file join $folder compile.log]
    if {$simulator eq "icarus"} {
        set command [list iverilog -g2012 -Wall -I $fitdir -o [file join $folder tb.vvp] {*}$sources]
    } else {
        set command [list verilator --binary --timing -Wall -j 2 -I$fitdir \
                         --top-module fusrail_ldo_tb -Mdir [file join $folder obj] {*}$sources]
    }
    set reason [run_logged $log $command]
    if {$reason eq "" && $simulator eq "icarus" && [regexp -nocase {warning} [read_log $log]]} {
        set reason "warnings"
    }
    return $reason
}

proc simulate {simulator folder} {
    global timeout
    if {$simulator eq "icarus"} {
        set command [list vvp -n [file join $folder tb.vvp]]
    } else {
        set command [list [file join $folder obj Vfusrail_ldo_tb]]
    }
    return [run_logged [file join $folder run.log] [list timeout $timeout {*}$command]]
}

# ==============================================================================
# Check lines
# ==============================================================================

# Prints the run's lines and returns the number of faults in it.
proc judge {simulator log} {
    global checks misses misses_path
    set seen {}
    set faults 0
    set count_line ""
    set passed 0
    foreach line [split [read_log $log] \n] {
        if {[string match "fit: *" $line]} {
            puts "$simulator: $line"
        } elseif {[regexp {^(\d+) of (\d+) checks pass$} $line -> printed_pass printed_total]} {
            set count_line $line
        } elseif {[regexp {^(pass|miss)\M} $line]} {
            if {![regexp {^(pass|miss) (\S+) (\S.*)$} $line -> verdict name text]
                    || $name ni $checks} {
                puts "$simulator: FAIL unparsed line \"$line\""
                incr faults
                continue
            }
            if {[dict exists $seen $name]} {
                puts "$simulator: FAIL $name printed twice"
                incr faults
                continue
            }
            dict set seen $name $verdict
            if {$verdict eq "pass"} {
                incr passed
                if {$name in $misses} {
                    puts "$simulator: pass $name (listed as a miss) $text"
                } else {
                    puts "$simulator: pass $name $text"
                }
            } elseif {$name in $misses} {
                puts "$simulator: miss $name $text (listed in $misses_path)"
            } else {
                puts "$simulator: miss $name $text"
                puts "$simulator: FAIL $name missed and is not listed in $misses_path"
                incr faults
            }
        }
    }
    foreach name $checks {
        if {![dict exists $seen $name]} {
            puts "$simulator: FAIL no line for check $name"
            incr faults
        }
    }
    if {$count_line eq ""} {
        puts "$simulator: FAIL no count of checks passed"
        incr faults
    } elseif {$printed_pass != $passed || $printed_total != [dict size $seen]} {
        puts "$simulator: FAIL \"$count_line\" does not match the check lines"
        incr faults
    } else {
        puts "$simulator: $count_line"
    }
    return $faults
}

# ==============================================================================
# Main
# ==============================================================================

set tools {icarus {iverilog vvp timeout} verilator {verilator timeout}}
set failures 0
foreach simulator {icarus verilator} {
    set missing {}
    foreach tool [dict get $tools $simulator] {
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    if {[llength $missing] > 0} {
        puts "$simulator: FAIL [join $missing {, }] not installed"
        incr failures
        continue
    }

    set folder [file join build model_test $simulator]
    file delete -force $folder
    file mkdir $folder
    set start [clock milliseconds]

    set reason [compile $simulator $folder]
    if {$reason ne ""} {
        puts "$simulator: FAIL compile ($reason), log in [file join $folder compile.log]"
        show_tail $simulator [file join $folder compile.log]
        incr failures
        continue
    }
    set compiled [clock milliseconds]

    set reason [simulate $simulator $folder]
    set finished [clock milliseconds]
    if {$reason ne ""} {
        puts "$simulator: FAIL run ($reason), log in [file join $folder run.log]"
        show_tail $simulator [file join $folder run.log]
        incr failures
        continue
    }
    set faults [judge $simulator [file join $folder run.log]]
    if {$faults > 0} {
        incr failures
    }
    puts [format "%s: compile %.1f s, run %.1f s" $simulator \
              [expr {($compiled - $start) / 1000.0}] [expr {($finished - $compiled) / 1000.0}]]
}

if {$failures > 0} {
    puts "model test: $failures simulator(s) failed"
    exit 1
}
puts "model test: both simulators ran every check, with no miss unlisted"
