# ------------------------------------------------------------------------------
# datasheet_test.tcl  cases for the datasheet's electrical table
# ------------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root scripts datasheet.tcl]

source [file join $root tests check.tcl]

proc summary_of {file name} {
    global cases
    set specs  [datasheet::read_specs [list $cases/specs.toml]]
    set values [datasheet::read_values $cases/$file]
    set spec   [dict merge [dict get $specs $name] [list name $name]]
    return [datasheet::summary $spec [dict get $values $name] {tt ss_cold ff_hot}]
}

# ==============================================================================
# Cases
# ==============================================================================

# least, typical (worst at tt) and greatest, in both orders of the values
check max_row          {summary_of values_ok.csv wake_up}            {5.3 6.9 8.7}
check max_row_reversed {summary_of values_reversed.csv wake_up}      {5.3 6.9 8.7}
check min_row          {summary_of values_ok.csv phase_margin}       {70.9 72.5 80.0}
check min_row_reversed {summary_of values_reversed.csv phase_margin} {70.9 72.5 80.0}
check two_sided          {summary_of values_ok.csv accuracy}         {-0.62 -0.52 0.39}
check two_sided_reversed {summary_of values_reversed.csv accuracy}   {-0.62 -0.52 0.39}

# a corner outside tt, ss_cold and ff_hot is left out (ff_cold holds 60)
check other_corner {lindex [summary_of values_ok.csv phase_margin] 0} 70.9

# quoted fields and rows
check csv_quoted  {datasheet::split_csv {a,"b, c",1}} {a {b, c} 1}
check specs_count {dict size [datasheet::read_specs [list $cases/specs.toml]]} 4
check specs_limit {datasheet::limit [dict get [datasheet::read_specs [list $cases/specs.toml]] accuracy]} "min -1.5, max 1.5"
check specs_stretch {dict get [datasheet::read_specs [list $cases/specs.toml]] psrr_dc stretch} true

# table marks
set specs [datasheet::read_specs [list $cases/specs.toml]]
check table_met {
    string match "*extracted core\n*" [datasheet::table $specs [datasheet::read_values $cases/values_ok.csv] \
        [datasheet::read_status $cases/table_ok.md] extracted]
} 1
check table_no_value {
    string match "*no value (not measured)*" [datasheet::table $specs [datasheet::read_values $cases/values_ok.csv] \
        [datasheet::read_status $cases/table_ok.md] extracted]
} 1
check table_missed {
    string match "*\\*\\*missed\\*\\**" [datasheet::table [dict filter $specs key wake_up] \
        [datasheet::read_values $cases/values_ok.csv] [datasheet::read_status $cases/table_missed.md] extracted]
} 1

# splice between the markers
set copy [file join $root build tests datasheet_document.rst]
file mkdir [file dirname $copy]
file copy -force $cases/document.rst $copy
check splice {
    datasheet::splice $copy "new table"
    string match "*begin\n\nnew table\n\n.. electrical table end*" [crossings::read_text $copy]
} 1

# README table, the worst at each corner
check corner_table_min {
    string match "*| Loop phase margin | min 45 deg | 72.5 | 75 | 70.9 | extracted core |*" \
        [datasheet::corner_table $specs [datasheet::read_values $cases/values_ok.csv] \
             [datasheet::read_status $cases/table_ok.md] extracted]
} 1
check corner_table_two_sided {
    string match "*| Output error | min -1.5, max 1.5 % | -0.52 | -0.62 | -- | extracted core |*" \
        [datasheet::corner_table $specs [datasheet::read_values $cases/values_reversed.csv] \
             [datasheet::read_status $cases/table_ok.md] extracted]
} 1
check corner_table_missed {
    string match "*| 22.8 | -- | -- | extracted core, \\*\\*missed\\*\\* |*" \
        [datasheet::corner_table [dict filter $specs key wake_up] [datasheet::read_values $cases/values_missed.csv] \
             [datasheet::read_status $cases/table_missed.md] extracted]
} 1

# model table, each corner's own figure in its column
set folders [datasheet::model_folders $cases/run]
check fit_read    {datasheet::read_fit $cases/run/spec/model/ss_cold/fusrail_ldo_fit.svh} \
    {{VIN_FIT 2.5 V} {T_START 1.7e-6 s} {I_START 26e-3 A}}
check wake_read   {dict get [datasheet::read_wake $cases/run/spec/model/ff_hot/command.log] t_wake_transistor_us} 5.4
check model_table_start {
    string match "*- I_START\n     - A\n     - 0.033\n     - 0.026\n     - 0.047\n*" [datasheet::model_table $folders]
} 1
check model_table_wake {
    string match "*- t_wake_model_us\n     - us\n     - 7\n     - 8.8\n     - 5.3\n*" [datasheet::model_table $folders]
} 1

# inputs that must fail
check fit_garbled     {datasheet::read_fit $cases/bad/fit_garbled.svh}      "error: *not a number"
check fit_no_unit     {datasheet::read_fit $cases/bad/fit_nounit.svh}       "error: *cannot read*"
check fit_missing     {datasheet::read_fit $cases/bad/nothing.svh}          "error: *missing"
check wake_short      {datasheet::read_wake $cases/bad/command_short.log}   "error: *no t_wake_transistor_us"
check model_no_corner {datasheet::model_folders $cases/bad}                 "error: no model run at tt*"
check values_garbled  {datasheet::read_values $cases/values_garbled.csv} "error: *not a number"
check values_quote    {datasheet::read_values $cases/values_quote.csv}   "error: *unterminated quote*"
check values_header   {datasheet::read_values $cases/values_header.csv}  "error: *unexpected header*"
check values_missing  {datasheet::read_values $cases/nothing.csv}        "error: *missing"
check splice_no_marks {datasheet::splice $cases/document_nomarks.rst x}   "error: *no * block"
check no_value_at_corners {
    datasheet::summary {name x max 1} {{ff_cold 1.0}} {tt ss_cold ff_hot}
} "error: x: no value at*"

finish
