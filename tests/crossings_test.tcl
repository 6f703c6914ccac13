# ------------------------------------------------------------------------------
# crossings_test.tcl  cases for the crossing report's readers
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
source [file join $root scripts crossings.tcl]
source [file join $root tests check.tcl]

# ==============================================================================
# Cases
# ==============================================================================

set names {excursion_mv shift_mv t_settle_us}

check table_rows  {llength [crossings::read_table $cases/table_ok.md]} 3
check table_worst {dict get [lindex [crossings::read_table $cases/table_ok.md] 1] worst} 1.8508
check table_mark_met    {crossings::mark [lindex [crossings::read_table $cases/table_ok.md] 0] extracted} "4.6743 (extracted)"
check table_mark_missed {crossings::mark [lindex [crossings::read_table $cases/table_ok.md] 1] schematic} "1.8508 (schematic), \\*\\*missed\\*\\*"
check table_mark_stretch {crossings::mark [lindex [crossings::read_table $cases/table_ok.md] 2] extracted} "47.38 (extracted), \\*\\*missed\\*\\*, stretch row"
check table_garbled {crossings::read_table $cases/table_garbled.md} "error: *not a number"
check table_header  {crossings::read_table $cases/table_header.md} "error: *unexpected header*"
check table_missing {crossings::read_table $cases/nothing.md} "error: *missing"
check post_ok       {dict get [crossings::read_figures $cases/post_ok.log $names] shift_mv} 15.728
check post_withheld {crossings::read_figures $cases/post_withheld.log $names} "error: *shift_mv withheld*"
check post_missing  {crossings::read_figures $cases/post_missing.log $names} "error: *no shift_mv"
check source_extracted {crossings::core_netlist $cases/run_extracted} extracted
check source_schematic {crossings::core_netlist $cases/run_schematic} schematic
check source_unmarked  {crossings::core_netlist $cases/run_unmarked} "error: *no extraction header"
check source_missing   {crossings::core_netlist $cases/nothing} "error: *no netlist of fusrail_core"
check corners_rc   {dict get [crossings::read_corners $cases/corners.toml] ff_cold_rc_high res} high
check corners_last {dict get [crossings::read_corners $cases/corners.toml] tt_hot temp} 85
check corners_none {dict size [crossings::read_corners $cases/table_ok.md]} 0

finish
