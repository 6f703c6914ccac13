# ------------------------------------------------------------------------------
# sim.tcl  wake-up and regulation transient at one corner
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] corner_arguments.tcl]
set settings [corner_arguments::read sim $argv]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [file join build sim [dict get $settings folder]]
set command [list signoff sim signoff/fusrail.toml wake \
    --corner [dict get $settings corner] \
    --at temp=[dict get $settings temp] --at range=[dict get $settings range] --at iload=1e-3 \
    --out $out]
puts [join $command]
exit [catch {exec {*}$command >@ stdout 2>@ stderr}]
