# ------------------------------------------------------------------------------
# model.tcl  model against transistors on wake-up at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] corner_arguments.tcl]
set settings [corner_arguments::read model $argv]

proc fail {message} {
    puts stderr "make model: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# core layout, so that the run simulates the extracted core
if {[catch {exec make --no-print-directory layout >@ stdout 2>@ stderr}]} {
    fail "make layout failed"
}

set out [file join build model [dict get $settings folder]]
set command [list signoff sim signoff/fusrail.toml model \
    --corner [dict get $settings corner] \
    --at temp=[dict get $settings temp] --at range=[dict get $settings range] \
    -j 1 --out $out]
puts [join $command]
set status [catch {exec {*}$command >@ stdout 2>@ stderr}]

# ==============================================================================
# Summary
# ==============================================================================

set runs [glob -nocomplain -type d -directory [file join $out spec model] *]
if {[llength $runs] != 1} {
    fail "expected one run in [file join $out spec model], found [llength $runs]"
}
set run [lindex $runs 0]

set chan [open [file join $run command.log] r]
set log [read $chan]
close $chan
set figures [dict create]
set core ""
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
    regexp {transistors with the (extracted|schematic) core} $line -> core
}
foreach name {t_wake_model_us t_wake_transistor_us wake_error_pct} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "no figure $name in [file join $run command.log]"
    }
}
if {$core eq ""} {
    fail "no core netlist named in [file join $run command.log]"
}
set fit_file [file join $run fusrail_ldo_fit.svh]
if {![file exists $fit_file]} {
    fail "$fit_file is missing"
}

puts ""
puts [format "wake-up   %8.3f us  (model)" [dict get $figures t_wake_model_us]]
puts [format "wake-up   %8.3f us  (%s core)" [dict get $figures t_wake_transistor_us] $core]
puts [format "error     %8.2f %%" [dict get $figures wake_error_pct]]
puts "fit file  $fit_file"

if {$status} {
    fail "signoff sim failed"
}
