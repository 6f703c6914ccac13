# ------------------------------------------------------------------------------
# check.tcl  result checks shared by the record tests
# ------------------------------------------------------------------------------

set failures 0
set count 0

# The body's result, or "error: MESSAGE", must match the pattern.
proc check {name body expected} {
    global failures count
    incr count
    if {[catch {uplevel #0 $body} result]} {
        set result "error: $result"
    }
    if {![string match $expected $result]} {
        puts "FAIL $name: got \"$result\", expected \"$expected\""
        incr failures
    } else {
        puts "pass $name"
    }
}

proc finish {} {
    global failures count
    puts "$count cases: [expr {$count - $failures}] pass, $failures fail"
    exit [expr {$failures > 0}]
}
