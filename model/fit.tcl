# ------------------------------------------------------------------------------
# fit.tcl  model parameters from short block simulations
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # board and load points
    variable c_out       100e-9
    variable full_load   {lo 1e-3 hi 10e-3}
    variable tenth_load  {lo 0.1e-3 hi 1e-3}
    variable loop_ranges {lo 0 hi 1}

    # Shares of full load tried in turn for the regulation and loop fits. A
    # circuit that cannot hold its full load at this corner, such as one with
    # too little start-up current, is fitted at the largest share it holds.
    variable load_scales {1 0.5 0.25}
    variable loop_esr    0.02

    # start-up current line, in VOUT, and its reference point
    variable line_low    0.2
    variable line_high   1.6
    variable line_at     0.9
    variable hold_window 2e-6

    # second input of the line runs, inside the 2.2 to 3.0 V input range
    variable vin_min     2.2
    variable vin_max     3.0
    variable vin_step    0.4

    variable standby_vout_max 0.9

    # cores that the sign-off netlist already holds
    variable dropped {cells/fusrail_core.spice cells/fusrail_inputs.spice cells/fusrail_bias.spice cells/fusrail_ea.spice}
}

# ==============================================================================
# Measurements
# ==============================================================================

# Least-squares line through the points, as a dict of slope and intercept.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {[llength $ys] != $count} {
        error "line: [llength $xs] x values and [llength $ys] y values"
    }
    if {$count < 2} {
        error "line: need at least two points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {!($sxx > 0.0)} {
        error "line: every x value is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$mean_y - $slope * $mean_x}] count $count]
}

# Line through the points whose x lies in [low, high].
proc fit::line_between {xs ys low high} {
    set inside_x {}
    set inside_y {}
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            lappend inside_x $x
            lappend inside_y $y
        }
    }
    if {[llength $inside_x] < 2} {
        error [format "line: fewer than two points from %g to %g" $low $high]
    }
    return [line $inside_x $inside_y]
}

# Time from the enable's half-way crossing to the current's crossing of half
# of its level (the mean over [t0, t1]).
proc fit::start_delay {times enable current t0 t1} {
    set high   [measure::extreme $times $enable [lindex $times 0] [lindex $times end] max]
    set t_en   [measure::cross $times $enable [expr {0.5 * $high}] rise]
    set level  [measure::mean $times $current $t0 $t1]
    if {!($level > 0.0)} {
        error [format "start: current %g A over the hold is not positive" $level]
    }
    set t_half [measure::cross $times $current [expr {0.5 * $level}] rise $t_en]
    return [dict create delay [expr {$t_half - $t_en}] level $level]
}

# Loop transconductance of a crossover f_unity into the output capacitor.
proc fit::loop_conductance {f_unity capacitance} {
    if {!($f_unity > 0.0) || !($capacitance > 0.0)} {
        error [format "loop: crossover %g Hz and capacitor %g F must be positive" $f_unity $capacitance]
    }
    return [expr {2.0 * acos(-1.0) * $f_unity * $capacitance}]
}

# Start-up table: pass current (out of VOUT plus the divider's) against the
# forced VOUT. The hold at 0 V ends where VOUT starts its ramp; the dropout
# point is the mean over the last hold_window.
proc fit::start {path r_div} {
    variable line_low
    variable line_high
    variable line_at
    variable hold_window
    set table  [measure::read_table $path {v(forced) v(vin) v(en) ivout imon}]
    set times  [dict get $table time]
    set forced [dict get $table v(forced)]
    set end    [lindex $times end]
    if {!($r_div > 0.0)} {
        error "start: divider resistance $r_div is not positive"
    }
    set current [lmap out [dict get $table ivout] vout $forced {
        expr {$out + $vout / $r_div}
    }]

    # hold at 0 V
    set t_ramp [measure::cross $times $forced [expr {0.1 * $line_low}] rise]
    set hold_start [expr {$t_ramp - $hold_window}]
    require_bias $times [dict get $table imon] $hold_start $t_ramp "the hold at 0 V"
    set start [start_delay $times [dict get $table v(en)] $current $hold_start $t_ramp]

    # line over the ramp
    set line [line_between $forced $current $line_low $line_high]
    if {[dict get $line count] < 10} {
        error "start: [dict get $line count] points on the ramp, too few for a line"
    }

    # dropout point
    set dropout_start [expr {$end - $hold_window}]
    require_bias $times [dict get $table imon] $dropout_start $end "the dropout point"
    set vin   [measure::mean $times [dict get $table v(vin)] $dropout_start $end]
    set vout  [measure::mean $times $forced $dropout_start $end]
    set ipass [measure::mean $times $current $dropout_start $end]
    if {!($vout > $line_high && $vin > $vout && $ipass > 0.0)} {
        error [format "start: no dropout point at the end (vin %.4g V, vout %.4g V, %.4g A)" $vin $vout $ipass]
    }

    return [dict create \
        t_start  [dict get $start delay] \
        i_zero   [dict get $start level] \
        i_start  [expr {[dict get $line intercept] + [dict get $line slope] * $line_at}] \
        di_dvout [dict get $line slope] \
        r_on     [expr {($vin - $vout) / $ipass}] \
        dropout  [expr {$vin - $vout}]]
}

proc fit::require_bias {times ibias t0 t1 where} {
    set mean [measure::mean $times $ibias $t0 $t1]
    if {![measure::bias_alive $mean]} {
        error [format "bias not alive over %s (ibias %.4g A)" $where $mean]
    }
}

# Load regulation law v = V_REG - DV_LOAD * (i / i_full)^P_LOAD through the
# no-load, tenth and full-load points, as a dict of dv_load and p_load. On
# this regulator a root and a linear term fit the same points only with a
# negative resistance, which makes the output rise again past a few times
# full load.
proc fit::load_law {v_none i_tenth v_tenth i_full v_full} {
    if {!($i_tenth > 0.0 && $i_full > $i_tenth)} {
        error [format "load law: loads %g and %g A must rise from above zero" $i_tenth $i_full]
    }
    set drop_tenth [expr {$v_none - $v_tenth}]
    set drop_full  [expr {$v_none - $v_full}]
    if {!($drop_tenth > 0.0 && $drop_full > $drop_tenth)} {
        error [format "load law: drops %.4g and %.4g V must be positive and grow with the load" \
                   $drop_tenth $drop_full]
    }
    return [dict create \
        dv_load $drop_full \
        p_load  [expr {log($drop_full / $drop_tenth) / log($i_full / $i_tenth)}]]
}

# Operating points printed by a deck, each a line "point NAME PLOT" and then
# "VECTOR = VALUE" lines, as a dict of NAME to a dict of vectors. Each point
# must come from its own plot, because a failed op leaves the previous plot
# current.
proc fit::points {path names vectors} {
    set points [dict create]
    set plots {}
    set name ""
    foreach {count line} [measure::read_lines $path] {
        if {[regexp {^point\s+(\S+)\s+(\S+)\s*$} $line -> name plot]} {
            if {[dict exists $points $name]} {
                error "$path line $count: point $name given twice"
            }
            if {$plot in $plots} {
                error "$path line $count: point $name read from plot $plot again, its op failed"
            }
            lappend plots $plot
            dict set points $name [dict create]
        } elseif {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> vector text] && $name ne ""} {
            if {[dict exists $points $name $vector]} {
                error "$path line $count: $vector given twice for point $name"
            }
            dict set points $name $vector [measure::number $text "$path line $count"]
        } else {
            error "$path line $count: expected \"point NAME PLOT\" or \"VECTOR = VALUE\""
        }
    }
    foreach name $names {
        if {![dict exists $points $name]} {
            error "$path: no point $name"
        }
        foreach vector $vectors {
            if {![dict exists $points $name $vector]} {
                error "$path: no $vector at point $name"
            }
        }
    }
    return $points
}

# Driver current over pass current, from the rise in input current between
# the no-load and full-load points less the rise in pass current (the load
# and the divider's change).
proc fit::drive_share {none full i_full r_div} {
    set pass_none [expr {[dict get $none v(vout)] / $r_div}]
    set pass_full [expr {$i_full + [dict get $full v(vout)] / $r_div}]
    set rise_pass [expr {$pass_full - $pass_none}]
    set rise_in   [expr {[dict get $full i(vin_meter)] - [dict get $none i(vin_meter)]}]
    set share     [expr {($rise_in - $rise_pass) / $rise_pass}]
    if {!($share >= 0.0 && $share < 1.0)} {
        error [format "drive: input current rises %.4g A for %.4g A of pass current" $rise_in $rise_pass]
    }
    return $share
}

# Regulation, line, quiescent and standby figures from the operating points
# at the fit's input and at the second input.
proc fit::regulation {fit_path other_path r_div {scale 1}} {
    variable full_load
    variable tenth_load
    variable standby_vout_max
    set names   {lo_none lo_tenth lo_full hi_none hi_tenth hi_full}
    set vectors {v(vout) v(vin) i(vin_meter) i(vmon)}
    set at_fit   [points $fit_path [linsert $names end off] $vectors]
    set at_other [points $other_path $names $vectors]

    foreach {where points} [list $fit_path $at_fit $other_path $at_other] {
        foreach name $names {
            set vout  [dict get $points $name v(vout)]
            set ibias [expr {-[dict get $points $name i(vmon)]}]
            # A full-load point out of regulation is told apart, so that the
            # fit can retry at a smaller share of full load.
            if {![measure::alive $vout $ibias]} {
                error [format "%s: regulator not alive at %s (vout %.4g V, ibias %.4g A)" \
                           $where $name $vout $ibias] "" \
                    [list FIT [expr {[string match *_full $name] ? "FULL_LOAD" : "DEAD"}]]
            }
        }
    }

    # K_DRIVE comes from the high range, whose full load gives the largest
    # change in pass current.
    set k_drive [drive_share [dict get $at_fit hi_none] [dict get $at_fit hi_full] \
                     [expr {$scale * [dict get $full_load hi]}] $r_div]

    set result [dict create k_drive $k_drive]
    foreach range {lo hi} {
        set none  [dict get $at_fit ${range}_none]
        set tenth [dict get $at_fit ${range}_tenth]
        set full  [dict get $at_fit ${range}_full]
        set other [dict get $at_other ${range}_none]
        set vout [dict get $none v(vout)]
        set vin  [dict get $none v(vin)]
        set step [expr {[dict get $other v(vin)] - $vin}]
        if {!(abs($step) > 0.0)} {
            error "$other_path: second input equals the first ($vin V)"
        }
        dict set result v_reg_$range   $vout
        set law [load_law $vout [expr {$scale * [dict get $tenth_load $range]}] [dict get $tenth v(vout)] \
                     [expr {$scale * [dict get $full_load $range]}] [dict get $full v(vout)]]
        dict set result dv_load_$range [dict get $law dv_load]
        dict set result p_load_$range  [dict get $law p_load]
        dict set result k_line_$range  [expr {([dict get $other v(vout)] - $vout) / $step}]
        dict set result iq_$range      [expr {[dict get $none i(vin_meter)] - (1.0 + $k_drive) * $vout / $r_div}]
    }

    set off [dict get $at_fit off]
    if {!([dict get $off v(vout)] < $standby_vout_max)} {
        error [format "%s: output not off with EN low (vout %.4g V)" $fit_path [dict get $off v(vout)]]
    }
    dict set result i_off [dict get $off i(vin_meter)]
    return $result
}

# Divider resistance from its point: the output voltage and its source's
# current.
proc fit::divider {path} {
    set point [dict get [points $path divider {v(out) i(vout)}] divider]
    set vout    [dict get $point v(out)]
    set isource [dict get $point i(vout)]
    if {!($vout > 0.0 && $isource < 0.0)} {
        error [format "%s: divider draws no current (%.4g V, %.4g A)" $path $vout $isource]
    }
    return [expr {$vout / -$isource}]
}

# One figure from the post script's output, which must hold "name = number"
# lines alone.
proc fit::post_figure {text name} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
            error "post: unexpected line \"$line\""
        }
        dict set figures $key [measure::number $value "post: $key"]
    }
    if {![dict exists $figures $name]} {
        error "post: no figure $name"
    }
    return [dict get $figures $name]
}

# Source of the core netlist from the comment that heads its cells, ahead of
# the children of a schematic core.
proc fit::netlist_source {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp -nocase -line {^\s*\.subckt\s+fusrail_core\s} $text]} {
        error "$path: no subcircuit fusrail_core"
    }
    set headings [regexp -all -inline -line {^\*\s*fusrail_core\M.*$} $text]
    if {[llength $headings] != 1} {
        error "$path: [llength $headings] comments name fusrail_core, expected one"
    }
    set heading [string trim [lindex $headings 0]]
    if {[regexp {^\*\s*fusrail_core,\s*extracted by Magic$} $heading]} {
        return extracted
    }
    if {[regexp {^\*\s*fusrail_core$} $heading]} {
        return schematic
    }
    error "$path: cannot read the source of fusrail_core from \"$heading\""
}

# ==============================================================================
# Simulation
# ==============================================================================

# Deck text completed for a run: the sign-off header and netlist go ahead of
# the first include (or after the title), the cores are dropped, relative includes become absolute,
# and the parameters are appended, where the last .param wins.
proc fit::complete {text parameters} {
    variable root
    variable dropped
    set lines [split [string trimright $text] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "deck does not end with .end"
    }

    set result [list [lindex $lines 0]]
    set placed 0
    foreach line [lrange $lines 1 end-1] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string trim $path {"'}]
            if {!$placed} {
                lappend result ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
                set placed 1
            }
            if {$path in $dropped} {
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set path [file join $root $path]
            }
            set line ".include $path"
        }
        lappend result $line
    }
    if {!$placed} {
        set result [linsert $result 1 ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    }
    dict for {name value} $parameters {
        lappend result ".param $name=$value"
    }
    lappend result .end
    return [join $result \n]\n
}

# Writes the completed deck into its own folder and runs ngspice there.
proc fit::simulate {source folder parameters} {
    file mkdir $folder
    set chan [open $source r]
    set text [read $chan]
    close $chan
    set deck [file join $folder [file rootname [file tail $source]].sp]
    set chan [open $deck w]
    puts -nonewline $chan [complete $text $parameters]
    close $chan

    set log [file join $folder [file rootname [file tail $source]].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& $log}]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck, see $log"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    foreach pattern {{(?in)^\s*error\M} {(?i)simulation\(s\) aborted} {(?i)timestep too small}
                     {(?i)could not find a valid} {(?i)singular matrix}} {
        if {[regexp $pattern $text line]} {
            error "ngspice reported \"[string trim $line]\" on $deck, see $log"
        }
    }
    return $folder
}

# Second input of the line runs, above the first where the input range allows.
proc fit::other_input {vin} {
    variable vin_min
    variable vin_max
    variable vin_step
    set up [expr {$vin + $vin_step}]
    if {$up <= $vin_max + 1e-9} {
        return $up
    }
    set down [expr {$vin - $vin_step}]
    if {$down < $vin_min - 1e-9} {
        error "no second input inside $vin_min to $vin_max V for $vin V"
    }
    return $down
}

# ==============================================================================
# Output
# ==============================================================================

proc fit::svh_line {name value unit} {
    return [format "`define %-18s %-14s // %s" $name $value $unit]
}

proc fit::write_svh {path figures context} {
    set rule "// [string repeat - 78]"
    set lines [list \
        $rule \
        "// fusrail_ldo_fit.svh  generated by model/fit.tcl, do not edit" \
        [format "// corner %s, process %s, %s C, VIN %s V, start-up in the %s range" \
             [dict get $context corner] [dict get $context process] \
             [dict get $context temp] [dict get $context vin] \
             [dict get {0 low 1 high} [dict get $context range]]] \
        "// core netlist: [dict get $context core_text]" \
        [format "// R_ON at VOUT %.3g V below VIN" [dict get $figures dropout]] \
        [format "// regulation and loop fitted at %g of full load" [dict get $context load_scale]] \
        $rule \
        ""]

    set numbers {
        VIN_FIT    vin_fit    "V, input voltage of the fit"
        T_START    t_start    "s, EN rise to pass current at half its start-up value (VOUT at 0)"
        I_START    i_start    "A, start-up current at VIN_FIT and VOUT = 0.9 V (EA at its rail)"
        DI_DVIN    di_dvin    "A/V, its slope with VIN"
        DI_DVOUT   di_dvout   "A/V, its slope with VOUT"
        R_ON       r_on       "Ohm, pass device in dropout, EA at its rail"
        V_REG_LO   v_reg_lo   "V, regulated output, low range, no load, VIN_FIT"
        V_REG_HI   v_reg_hi   "V, the same in high range"
        DV_LOAD_LO dv_load_lo "V, output drop at I_FIT_LO, VOUT = V_REG - DV_LOAD*(Iload/I_FIT)^P_LOAD, low range"
        DV_LOAD_HI dv_load_hi "V, the same in high range"
        P_LOAD_LO  p_load_lo  "1, exponent of the load regulation law, low range"
        P_LOAD_HI  p_load_hi  "1, the same in high range"
        K_LINE_LO  k_line_lo  "V/V, line regulation dVOUT/dVIN, low range"
        K_LINE_HI  k_line_hi  "V/V, the same in high range"
        G_LOOP_LO  g_loop_lo  "A/V, loop transconductance 2*pi*f_c*100 nF at I_FIT_LO, low range"
        G_LOOP_HI  g_loop_hi  "A/V, the same at I_FIT_HI, high range"
        I_FIT_LO   i_fit_lo   "A, full load of the loop and load regulation fits, low range"
        I_FIT_HI   i_fit_hi   "A, the same in high range"
        R_DIV      r_div      "Ohm, feedback divider, VOUT to VSS"
        K_DRIVE    k_drive    "A/A, driver current over pass current, IIN = IPASS*(1 + K_DRIVE) + IQ"
        IQ_LO      iq_lo      "A, input current at no load less (1 + K_DRIVE) times the divider's, low range"
        IQ_HI      iq_hi      "A, the same in high range"
        I_OFF      i_off      "A, input current with EN low"
    }
    foreach {name key unit} $numbers {
        set value [dict get $figures $key]
        if {![string is double -strict $value] || abs($value) >= Inf || $value != $value} {
            error "fit: $key is \"$value\""
        }
        lappend lines [svh_line FUSRAIL_$name [format %.6g $value] $unit]
    }
    lappend lines \
        [svh_line FUSRAIL_CORNER "\"[dict get $context corner]\"" "corner of the fit"] \
        [svh_line FUSRAIL_NETLIST "\"[dict get $context core]\"" "source of the core netlist: extracted or schematic"]

    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# ==============================================================================
# Main
# ==============================================================================

proc fit::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Range of the start-up runs from the bench's setting, high when unset.
proc fit::range_of {text} {
    if {[string trim $text] eq ""} {
        return 1
    }
    set range [measure::number [string trim $text] "range setting"]
    if {$range != 0 && $range != 1} {
        error "range setting $text is neither 0 nor 1"
    }
    return [expr {int($range)}]
}

proc fit::start_range {} {
    return [range_of [expr {[info exists ::env(SIGNOFF_RANGE)] ? $::env(SIGNOFF_RANGE) : ""}]]
}

proc fit::main {} {
    variable root
    variable c_out
    variable full_load
    variable loop_ranges
    variable loop_esr
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD
                  SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        setting $name
    }
    set folder $::env(SIGNOFF_DIR)
    set vin [measure::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    set range [start_range]
    set vin_other [other_input $vin]
    set core [netlist_source $::env(SIGNOFF_NETLIST)]
    set model [file join $root model]

    # divider
    set run [simulate [file join $model fit_divider.sp] [file join $folder fit_divider] {}]
    set r_div [divider [file join $run divider.txt]]

    # start-up current at two inputs
    set run [simulate [file join $model fit_start.sp] [file join $folder fit_start] \
                 [dict create vdd $vin range $range]]
    set start [start [file join $run start.txt] $r_div]
    set run [simulate [file join $model fit_start.sp] [file join $folder fit_start_line] \
                 [dict create vdd $vin_other range $range]]
    set start_other [start [file join $run start.txt] $r_div]
    set di_dvin [expr {([dict get $start_other i_start] - [dict get $start i_start])
                       / ($vin_other - $vin)}]

    # regulation at two inputs, at the largest share of full load held
    variable load_scales
    set regulation ""
    foreach scale $load_scales {
        set suffix [expr {$scale == 1 ? "" : "_$scale"}]
        set run [simulate [file join $model fit_dc.sp] [file join $folder fit_dc$suffix] \
                     [dict create vdd $vin load_scale $scale]]
        set run_other [simulate [file join $model fit_dc.sp] [file join $folder fit_dc_line$suffix] \
                           [dict create vdd $vin_other load_scale $scale]]
        if {![catch {regulation [file join $run dc.txt] [file join $run_other dc.txt] $r_div $scale} \
                  regulation options]} {
            break
        }
        if {[dict get $options -errorcode] ne {FIT FULL_LOAD}} {
            error $regulation
        }
        puts "fit: full-load point not held at $scale of full load, $regulation"
        set held $regulation
        set regulation ""
    }
    if {$regulation eq ""} {
        error "no share of full load in {$load_scales} is held, last: $held"
    }
    if {$scale != 1} {
        puts "fit: regulation and loop fitted at $scale of full load"
    }

    # loop crossover in each range
    set loop [dict create]
    dict for {loop_range range_pin} $loop_ranges {
        set run [simulate [file join $root benches stability.sp] [file join $folder fit_loop_$loop_range] \
                     [dict create vdd $vin esr $loop_esr range $range_pin \
                          iload [expr {$scale * [dict get $full_load $loop_range]}]]]
        set saved $::env(SIGNOFF_DIR)
        set ::env(SIGNOFF_DIR) $run
        set failed [catch {exec tclsh [file join $root benches post.tcl] stability 2>@1} output]
        set ::env(SIGNOFF_DIR) $saved
        if {$failed} {
            error "post stability in $run: $output"
        }
        dict set loop $loop_range [loop_conductance [post_figure $output f_unity_hz] $c_out]
    }

    set figures [dict merge $regulation [dict create \
        vin_fit   $vin \
        t_start   [dict get $start t_start] \
        i_start   [dict get $start i_start] \
        di_dvin   $di_dvin \
        di_dvout  [dict get $start di_dvout] \
        r_on      [dict get $start r_on] \
        dropout   [dict get $start dropout] \
        g_loop_lo [dict get $loop lo] \
        g_loop_hi [dict get $loop hi] \
        i_fit_lo  [expr {$scale * [dict get $full_load lo]}] \
        i_fit_hi  [expr {$scale * [dict get $full_load hi]}] \
        r_div     $r_div]]

    set core_text [expr {$core eq "extracted" ? "extracted by Magic" : "schematic"}]
    set context [dict create corner $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
                     temp $::env(SIGNOFF_TEMP) vin $vin range $range core $core core_text $core_text \
                     load_scale $scale]
    set path [file join $folder fusrail_ldo_fit.svh]
    write_svh $path $figures $context

    foreach key [lsort [dict keys $figures]] {
        puts [format "%-10s %.6g" $key [dict get $figures $key]]
    }
    puts "fit file: $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr "fit: $message"
        exit 1
    }
    exit 0
}
