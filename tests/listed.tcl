# ------------------------------------------------------------------------------
# listed.tcl  case folders and their listed misses
# ------------------------------------------------------------------------------

# Names in a misses file, one a line, # for comments. A missing file is an
# error, because an empty list would turn every miss into a failure unseen.
proc listed_misses {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set chan [open $path r]
    set misses {}
    foreach line [split [read $chan] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex [regexp -inline {^\S+} $line] 0]
        }
    }
    close $chan
    return $misses
}

# Runs "runner FOLDER" on every case folder under cases, prints each result
# and the tally, and exits non-zero on a failure that is not listed as a miss
# or when there is no case.
proc run_listed {test cases runner} {
    if {[catch {listed_misses [file join $cases misses.txt]} misses]} {
        puts stderr "$test: $misses"
        exit 1
    }
    set pass 0
    set fail 0
    set miss 0
    foreach folder [lsort [glob -nocomplain -type d -directory $cases *]] {
        set name [file tail $folder]
        set status [catch {uplevel #0 [list {*}$runner $folder]} reason]
        if {$status == 0} {
            puts [expr {$name in $misses ? "pass $name (listed as a miss)" : "pass $name"}]
            incr pass
        } elseif {$name in $misses} {
            puts "miss $name"
            incr miss
        } else {
            puts "FAIL $name: $reason"
            incr fail
        }
    }
    set total [expr {$pass + $fail + $miss}]
    if {$total == 0} {
        puts stderr "$test: no cases in $cases"
        exit 1
    }
    puts "$total cases: $pass pass, $fail fail, $miss miss"
    exit [expr {$fail > 0}]
}
