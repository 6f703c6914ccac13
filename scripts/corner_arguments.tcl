# ------------------------------------------------------------------------------
# corner_arguments.tcl  CORNER, TEMP and RANGE of a make target
# ------------------------------------------------------------------------------

# The process corner brings its own supply: 2.5 V at tt, 2.2 V at ss, 3.0 V at
# ff, through the sign-off corner of the same process.
namespace eval corner_arguments {
    variable corners {tt tt ss ss_cold ff ff_hot}
    variable ranges  {hi 1 lo 0}
}

# A wrong name prints the target's usage and exits with 2, before anything
# runs. Returns a dict of corner (sign-off), temp, range (pin) and folder.
proc corner_arguments::read {target arguments} {
    variable corners
    variable ranges
    if {[llength $arguments] != 3} {
        usage $target "expected CORNER, TEMP and RANGE"
    }
    lassign $arguments corner temp range
    if {![dict exists $corners $corner]} {
        usage $target "unknown corner '$corner'"
    }
    if {![string is double -strict $temp] || $temp < 0 || $temp > 85} {
        usage $target "temperature '$temp' is not a number from 0 to 85 C"
    }
    if {![dict exists $ranges $range]} {
        usage $target "unknown range '$range'"
    }
    return [dict create corner [dict get $corners $corner] temp $temp \
                range [dict get $ranges $range] folder ${corner}_${temp}_${range}]
}

proc corner_arguments::usage {target message} {
    puts stderr "make $target: $message"
    puts stderr "usage: make $target CORNER=tt|ss|ff TEMP=0..85 RANGE=hi|lo"
    exit 2
}
