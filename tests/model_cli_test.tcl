# ------------------------------------------------------------------------------
# model_cli_test.tcl  make model must reject wrong names and run nothing
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts model.tcl]
set failures 0

# corner, temperature, range, and the word the error must name
set cases {
    {nokit 27  hi  corner}
    {tt    hot hi  temperature}
    {tt    -10 hi  temperature}
    {tt    90  hi  temperature}
    {ss    0   mid range}
    {ff    85  HI  range}
}

foreach case $cases {
    lassign $case corner temp range word
    set status [catch {exec tclsh $script $corner $temp $range} output options]
    set code [lindex [dict get $options -errorcode] end]
    if {!$status || $code ne "2"} {
        puts "FAIL $corner $temp $range: accepted"
        incr failures
    } elseif {![string match "*$word*" $output] || [string match "*signoff sim*" $output]} {
        puts "FAIL $corner $temp $range: unclear error: $output"
        incr failures
    } else {
        puts "pass $corner $temp $range"
    }
}

if {$failures > 0} {
    exit 1
}
