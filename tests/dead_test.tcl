# ------------------------------------------------------------------------------
# dead_test.tcl  benches must withhold figures from a dead regulator
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set benches  {quiescent load_step wake wake_gap}
set figures  {quiescent iq_ua load_step undershoot_mv wake t_wake_us wake_gap t_wake_us}
set rows     {iq_high iq_low undershoot wake_up wake_no_load wake_after_gap}
set failures 0

proc fail {message} {
    global failures
    puts "FAIL $message"
    incr failures
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Run the benches and check every run folder
# ==============================================================================

proc check_case {case tree out} {
    global benches figures rows
    file delete -force $out
    set command [list signoff sim signoff/fusrail.toml {*}$benches --corner tt --out $out]
    if {$case eq "enable_low"} {
        lappend command --at enable=0
    }
    cd $tree
    catch {exec {*}$command 2>@1} log
    cd $::root

    set runs 0
    foreach bench $benches {
        foreach folder [glob -nocomplain -type d [file join $out spec $bench *]] {
            incr runs
            set name "$case [file tail $folder]"
            if {![file exists [file join $folder run.log]]} {
                fail "$name: no simulation log"
                continue
            }
            if {![file exists [file join $folder $bench.txt]]} {
                fail "$name: the deck wrote no waveform, so the simulation did not finish"
                continue
            }
            set post [read_file [file join $folder post.log]]
            if {![regexp -line {^withheld:} $post]} {
                fail "$name: the measure gave no reason for withholding"
            }
            set figure [dict get $figures $bench]
            if {[regexp -line "^\\s*$figure\\s*=" $post]} {
                fail "$name: $figure was printed for a dead regulator"
            }
        }
    }
    if {$runs < 6} {
        fail "$case: only $runs runs were found in $out"
    }

    set values [read_file [file join $out spec values.csv]]
    foreach row $rows {
        if {[regexp -line "^$row," $values]} {
            fail "$case: row $row has a value"
        }
    }
    puts "done $case ($runs runs)"
}

# ==============================================================================
# Cases
# ==============================================================================

# EN held low by the decks' own parameter
check_case enable_low $root [file join $root build tests enable_low]

# divider reversed, on a patched copy of the project
set copy [file join $root build tests divider_reversed_tree]
file delete -force $copy
file mkdir $copy
foreach item {cells benches signoff} {
    file copy [file join $root $item] [file join $copy $item]
}

# The configuration simulates the drawn core, so the copy takes its layout.
file mkdir [file join $copy build]
if {![file exists [file join $root build gds fusrail_core.gds]]} {
    fail "divider_reversed: build/gds/fusrail_core.gds is missing; run make layout"
} elseif {[catch {exec patch -p1 -d $copy -i [file join $root tests faults divider_reversed.patch]} message]} {
    fail "divider_reversed: the patch did not apply: $message"
} else {
    file copy [file join $root build gds] [file join $copy build gds]
    check_case divider_reversed $copy [file join $root build tests divider_reversed]
}

if {$failures > 0} {
    puts "dead_test: $failures failures"
    exit 1
}
puts "dead_test: every figure was withheld"
