# ------------------------------------------------------------------------------
# tian_test.tcl  loop gain of an ideal loop against its formula
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

# values of tests/cases/tian/loop.sp
set gm   1e-3
set rout 1e6
set cout 159e-12
set rtop 200e3
set rbot 100e3
set rin  100e3
set pi   [expr {acos(-1.0)}]

# the loop at DC: gm into rout, the divider and the input in parallel
set lower [expr {$rbot * $rin / ($rbot + $rin)}]
set rload [expr {$rtop + $lower}]
set rdc   [expr {$rout * $rload / ($rout + $rload)}]
set t_dc  [expr {$gm * $rdc * $lower / $rload}]

set folder [file join $root build tests tian]
file delete -force $folder
file mkdir $folder
file copy [file join $root tests cases tian loop.sp] $folder
cd $folder
if {[catch {exec ngspice -b loop.sp 2>@1} log]} {
    puts "FAIL ngspice: $log"
    exit 1
}

set probe {vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im}
set table [measure::read_table loop.txt $probe]
lassign [measure::tian {*}[lmap column $probe {dict get $table $column}]] t_re t_im

# ==============================================================================
# Compare with T = t_dc / (1 + j w rdc cout)
# ==============================================================================

set failures 0
set worst_gain  0.0
set worst_phase 0.0
foreach f [dict get $table frequency] re $t_re im $t_im {
    set x [expr {2.0 * $pi * $f * $rdc * $cout}]
    set gain [expr {$t_dc / hypot(1.0, $x)}]
    set phase [expr {-atan($x) * 180.0 / $pi}]
    set gain_error  [expr {abs(hypot($re, $im) / $gain - 1.0)}]
    set phase_error [expr {abs(atan2($im, $re) * 180.0 / $pi - $phase)}]
    set worst_gain  [expr {max($worst_gain, $gain_error)}]
    set worst_phase [expr {max($worst_phase, $phase_error)}]
}
if {$worst_gain > 0.01 || $worst_phase > 0.5} {
    puts [format "FAIL loop gain: %.3g of gain and %.3g deg of phase off the formula" \
              $worst_gain $worst_phase]
    incr failures
} else {
    puts [format "pass loop gain: within %.2g of gain and %.2g deg" $worst_gain $worst_phase]
}

# single pole, so about 90 deg of margin at the crossing
set loop [measure::margins [dict get $table frequency] $t_re $t_im 1e8]
set f_unity [expr {sqrt($t_dc ** 2 - 1.0) / (2.0 * $pi * $rdc * $cout)}]
set pm [expr {180.0 - atan(2.0 * $pi * $f_unity * $rdc * $cout) * 180.0 / $pi}]
if {abs([dict get $loop f_unity] / $f_unity - 1.0) > 0.01 || abs([dict get $loop pm_deg] - $pm) > 0.5} {
    puts [format "FAIL margins: crossing %.4g Hz and %.2f deg, expected %.4g Hz and %.2f deg" \
              [dict get $loop f_unity] [dict get $loop pm_deg] $f_unity $pm]
    incr failures
} else {
    puts [format "pass margins: crossing %.4g Hz, %.2f deg" [dict get $loop f_unity] [dict get $loop pm_deg]]
}

exit [expr {$failures > 0}]
