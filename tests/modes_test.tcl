# ------------------------------------------------------------------------------
# modes_test.tcl  cases for the mode-change record
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases modes]
source [file join $root scripts modes.tcl]
source [file join $root tests check.tcl]

# ==============================================================================
# Cases
# ==============================================================================

set line    [modes::result line_step tt {signoff sim line} $cases/run_line]
set release [modes::result load_release ss_cold {signoff sim release} $cases/run_release]
set ramp    [modes::result supply_ramp ff_hot {signoff sim ramp} $cases/run_ramp]
set missing [modes::result load_onset tt {signoff sim onset} $cases/nothing]
set refused [modes::result line_step tt {signoff sim line} $cases/run_line 0]

check result_figure   {dict get $line figures fall_shift_mv} -2.92896121
check result_source   {dict get $line source} extracted
check result_withheld {dict get $release reason} "*excursion_mv withheld (regulator not alive at the end*"
check result_missing  {dict get $missing reason} "expected one load_onset run at tt, found 0"
check result_exit     {dict get $refused reason} "signoff sim exited non-zero"

check rows_events     {llength [modes::rows $line]} 2
check rows_rise       {lrange [lindex [modes::rows $line] 0] 1 5} "{Input step, 2.2 to 3.0 V} tt 3.27 2.93 1.25"
check rows_fall_shift {lindex [modes::rows $line] 1 4} -2.93
check rows_failed     {lindex [modes::rows $release] 0 3} "\\*\\*failed\\*\\*, *withheld*"
check rows_failed_all {llength [modes::rows $release]} 1
check rows_ramp_peak  {lindex [modes::rows $ramp] 0 6} "1.8412, \\*\\*above 1.827 V\\*\\*"
check rows_ramp_final {lindex [modes::rows $ramp] 0 7} 1.8066
check rows_ramp_core  {lindex [modes::rows $ramp] 0 8} schematic

# the whole document, written to a scratch file
close [file tempfile document .rst]
modes::write [list $line $release $ramp] $document
set text [crossings::read_text $document]
file delete $document
check write_generated {string match "*written by `make modes`*Do not edit*" $text} 1
check write_rows      {regexp -all {\n   \* - } $text} 10
check write_commands  {regexp -all {\n\* ``signoff sim [a-z]+``} $text} 3
check write_failed    {string match "*- \\*\\*failed\\*\\*, *" $text} 1
check write_figure    {string match "*\n     - -2.93\n*" $text} 1
check write_empty     {string match "*\n     -\n     -\n     - extracted\n*" $text} 1

finish
