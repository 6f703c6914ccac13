# ------------------------------------------------------------------------------
# sim_test.tcl  make sim and make model reject wrong names
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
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

# Each script must refuse before it runs anything: no signoff command and,
# for make model, no layout.
foreach target {sim model} {
    set script [file join $root scripts $target.tcl]
    foreach case $cases {
        lassign $case corner temp range word
        set name "$target $corner $temp $range"
        set status [catch {exec tclsh $script $corner $temp $range} output options]
        set code [lindex [dict get $options -errorcode] end]
        if {!$status || $code ne "2"} {
            puts "FAIL $name: accepted"
            incr failures
        } elseif {![string match "*$word*" $output] || [string match "*make $target:*" $output] == 0
                  || [string match "*signoff sim*" $output] || [string match "*magic*" $output]} {
            puts "FAIL $name: unclear error: $output"
            incr failures
        } else {
            puts "pass $name"
        }
    }
}

if {$failures > 0} {
    exit 1
}
