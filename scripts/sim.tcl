# ------------------------------------------------------------------------------
# sim.tcl  wake-up and regulation transient at one corner
# ------------------------------------------------------------------------------

set corners {tt tt ss ss_cold ff ff_hot}
set ranges  {hi 1 lo 0}

proc usage {message} {
    puts stderr "make sim: $message"
    puts stderr "usage: make sim CORNER=tt|ss|ff TEMP=0..85 RANGE=hi|lo"
    exit 2
}

if {[llength $argv] != 3} {
    usage "expected CORNER, TEMP and RANGE"
}
lassign $argv corner temp range

if {![dict exists $corners $corner]} {
    usage "unknown corner '$corner'"
}
if {![string is double -strict $temp] || $temp < 0 || $temp > 85} {
    usage "temperature '$temp' is not a number from 0 to 85 C"
}
if {![dict exists $ranges $range]} {
    usage "unknown range '$range'"
}

# The process corner brings its own supply: 2.5 V at tt, 2.2 V at ss, 3.0 V at ff.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [file join build sim ${corner}_${temp}_${range}]
set command [list signoff sim signoff/fusrail.toml wake \
    --corner [dict get $corners $corner] \
    --at temp=$temp --at range=[dict get $ranges $range] --at iload=1e-3 \
    --out $out]
puts [join $command]
exit [catch {exec {*}$command >@ stdout 2>@ stderr}]
