# ------------------------------------------------------------------------------
# measure.tcl  waveform measurements for the benches
# ------------------------------------------------------------------------------

namespace eval measure {
    variable vout_low    1.773
    variable vout_high   1.827
    variable ibias_least 0.5e-6
    variable number      {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ==============================================================================
# Input files
# ==============================================================================

proc measure::number {text where} {
    variable number
    if {![regexp $number $text]} {
        error "$where: not a number \"$text\""
    }
    set value [expr {double($text)}]
    if {abs($value) >= Inf} {
        error "$where: number out of range \"$text\""
    }
    return $value
}

proc measure::read_lines {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set lines {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] ne ""} {
            lappend lines $count $line
        }
    }
    return $lines
}

proc measure::read_table {path {needed {}}} {
    set lines [read_lines $path]
    if {[llength $lines] == 0} {
        error "$path: empty table"
    }

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    set scale [lindex $names 0]
    if {$scale ni {time frequency}} {
        error "$path: first column is \"$scale\", not time or frequency"
    }
    set width [llength $names]
    if {[llength $lines] == 2} {
        error "$path: header without rows"
    }

    # rows
    set columns [lrepeat $width {}]
    set previous -Inf
    foreach {count line} [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $count: [llength $fields] fields, header has $width"
        }
        set position 0
        foreach field $fields {
            lset columns $position end+1 [number $field "$path line $count"]
            incr position
        }
        set value [lindex $columns 0 end]
        if {$value <= $previous} {
            error "$path line $count: $scale not increasing"
        }
        set previous $value
    }

    # columns by name
    foreach name [linsert $needed 0 $scale] {
        set found [llength [lsearch -exact -all $names $name]]
        if {$found == 0} {
            error "$path: no column $name"
        }
        if {$found > 1} {
            error "$path: column $name appears $found times"
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        if {[llength [lsearch -exact -all $names $name]] == 1} {
            dict set table $name $column
        }
    }
    return $table
}

proc measure::read_values {path keys} {
    set values [dict create]
    foreach {count line} [read_lines $path] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key text]} {
            error "$path line $count: expected \"name = value\""
        }
        if {[dict exists $values $key]} {
            error "$path line $count: $key given twice"
        }
        dict set values $key [number $text "$path line $count"]
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: no value for $key"
        }
    }
    return $values
}

# ==============================================================================
# Sampled waveforms
# ==============================================================================

# Index i with xs(i) <= x <= xs(i+1). The last index is never returned.
proc measure::bracket {xs x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1} {
        error "need at least two samples"
    }
    set first_x [lindex $xs 0]
    set last_x  [lindex $xs end]
    if {!($x >= $first_x && $x <= $last_x)} {
        error "[format %g $x] is outside the samples ([format %g $first_x] to [format %g $last_x])"
    }
    set low  0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::at {xs ys x} {
    set i [bracket $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Samples inside [x0, x1] with interpolated ends, as {xs ys}.
proc measure::window {xs ys x0 x1} {
    if {!($x0 < $x1)} {
        error "empty window [format %g $x0] to [format %g $x1]"
    }
    set window_x [list $x0]
    set window_y [list [at $xs $ys $x0]]
    set y_end [at $xs $ys $x1]

    set count [llength $xs]
    for {set i [expr {[bracket $xs $x0] + 1}]} {$i < $count} {incr i} {
        set x [lindex $xs $i]
        if {$x >= $x1} {
            break
        }
        if {$x > $x0} {
            lappend window_x $x
            lappend window_y [lindex $ys $i]
        }
    }
    lappend window_x $x1
    lappend window_y $y_end
    return [list $window_x $window_y]
}

proc measure::mean {xs ys x0 x1} {
    lassign [window $xs $ys $x0 $x1] window_x window_y
    set area 0.0
    foreach xa [lrange $window_x 0 end-1] xb [lrange $window_x 1 end] \
            ya [lrange $window_y 0 end-1] yb [lrange $window_y 1 end] {
        set area [expr {$area + 0.5 * ($ya + $yb) * ($xb - $xa)}]
    }
    return [expr {$area / ($x1 - $x0)}]
}

proc measure::extreme {xs ys x0 x1 kind} {
    if {$kind ni {min max}} {
        error "extreme kind must be min or max, not \"$kind\""
    }
    lassign [window $xs $ys $x0 $x1] window_x window_y
    return [tcl::mathfunc::$kind {*}$window_y]
}

# First crossing of level after t0, rising or falling, interpolated.
proc measure::cross {xs ys level direction {t0 {}}} {
    if {$direction ni {rise fall}} {
        error "crossing direction must be rise or fall, not \"$direction\""
    }
    if {$t0 eq ""} {
        set t0 [lindex $xs 0]
    }
    lassign [window $xs $ys $t0 [lindex $xs end]] window_x window_y

    foreach xa [lrange $window_x 0 end-1] xb [lrange $window_x 1 end] \
            ya [lrange $window_y 0 end-1] yb [lrange $window_y 1 end] {
        if {$direction eq "rise"} {
            set found [expr {$ya < $level && $yb >= $level}]
        } else {
            set found [expr {$ya > $level && $yb <= $level}]
        }
        if {$found} {
            return [expr {$xa + ($xb - $xa) * ($level - $ya) / ($yb - $ya)}]
        }
    }
    set word [dict get {rise rising fall falling} $direction]
    error "no $word crossing of [format %g $level] after [format %g $t0]"
}

# Time from t0 to the last entry into [low, high], after which the waveform
# stays inside to the last sample.
proc measure::entry {xs ys low high t0} {
    lassign [window $xs $ys $t0 [lindex $xs end]] window_x window_y

    set last [expr {[llength $window_y] - 1}]
    set y [lindex $window_y $last]
    if {!($y >= $low && $y <= $high)} {
        error "[format %g $y] at the last sample is outside [format %g $low] to [format %g $high]"
    }
    for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
        set y [lindex $window_y $i]
        if {!($y >= $low && $y <= $high)} {
            break
        }
    }
    if {$i < 0} {
        return 0.0
    }

    set edge [expr {$y > $high ? $high : $low}]
    set xa [lindex $window_x $i]
    set xb [lindex $window_x $i+1]
    set yb [lindex $window_y $i+1]
    set time [expr {$xa + ($xb - $xa) * ($edge - $y) / ($yb - $y)}]
    return [expr {$time - $t0}]
}

proc measure::settle {xs ys final band_fraction t0} {
    set band [expr {abs($final) * $band_fraction}]
    return [entry $xs $ys [expr {$final - $band}] [expr {$final + $band}] $t0]
}

proc measure::reach {xs ys level t0} {
    return [entry $xs $ys $level Inf $t0]
}

# Times the waveform falls below low within [x0, x1], counting only falls that
# follow a pass of high, so that the first fall needs high reached first and
# each further one a new pass of high.
proc measure::fallbacks {xs ys high low x0 x1} {
    if {!($high > $low)} {
        error "fallbacks: high [format %g $high] is not above low [format %g $low]"
    }
    lassign [window $xs $ys $x0 $x1] window_x window_y
    set armed 0
    set count 0
    foreach y $window_y {
        if {$y >= $high} {
            set armed 1
        } elseif {$armed && $y < $low} {
            incr count
            set armed 0
        }
    }
    return $count
}

# ==============================================================================
# Frequency response
# ==============================================================================

proc measure::decibels {re im} {
    set result {}
    foreach a $re b $im {
        set magnitude [expr {hypot($a, $b)}]
        if {$magnitude == 0.0} {
            error "zero magnitude in the response"
        }
        lappend result [expr {20.0 * log10($magnitude)}]
    }
    return $result
}

proc measure::log_scale {freqs} {
    set result {}
    foreach f $freqs {
        if {!($f > 0.0)} {
            error "frequency [format %g $f] is not positive"
        }
        lappend result [expr {log10($f)}]
    }
    return $result
}

# Gain in dB at f, interpolated in log frequency.
proc measure::gain_db {freqs re im f} {
    if {!($f > 0.0)} {
        error "frequency [format %g $f] is not positive"
    }
    return [at [log_scale $freqs] [decibels $re $im] [expr {log10($f)}]]
}

# First frequency at which the gain has fallen drop_db below its value at the
# lowest frequency, interpolated in log frequency.
proc measure::corner_frequency {freqs re im drop_db} {
    set gains [decibels $re $im]
    set level [expr {[lindex $gains 0] - $drop_db}]
    return [expr {10.0 ** [cross [log_scale $freqs] $gains $level fall]}]
}

proc measure::unwrap {re im} {
    set degree [expr {180.0 / acos(-1.0)}]
    set result {}
    foreach a $re b $im {
        set raw [expr {atan2($b, $a) * $degree}]
        if {[llength $result] == 0} {
            lappend result $raw
        } else {
            set step [expr {$raw - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            lappend result [expr {[lindex $result end] + $step}]
        }
        set previous $raw
    }
    return $result
}

proc measure::margins {freqs re im fmax} {
    if {[llength $freqs] != [llength $re] || [llength $freqs] != [llength $im]} {
        error "frequency, real and imaginary lists differ in length"
    }
    if {[llength $freqs] < 2} {
        error "need at least two frequencies"
    }
    if {!([lindex $re 0] > 0.0)} {
        error "not a negative-feedback loop at [format %g [lindex $freqs 0]] Hz\
               (real part of T is [format %g [lindex $re 0]])"
    }
    set logs   [log_scale $freqs]
    set gains  [decibels $re $im]
    set phases [unwrap $re $im]

    # band up to fmax
    if {!($fmax > [lindex $freqs 0])} {
        error "fmax [format %g $fmax] is not above the first frequency"
    }
    set count [llength $freqs]
    if {$fmax < [lindex $freqs end]} {
        set top [expr {log10($fmax)}]
        set gain_top  [at $logs $gains $top]
        set phase_top [at $logs $phases $top]
        set count [expr {[bracket $logs $top] + 1}]
        set logs   [lrange $logs   0 $count-1]
        set gains  [lrange $gains  0 $count-1]
        set phases [lrange $phases 0 $count-1]
        if {[lindex $logs end] < $top} {
            lappend logs   $top
            lappend gains  $gain_top
            lappend phases $phase_top
            incr count
        }
    }

    # unity crossings
    set crossings {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set ga [lindex $gains $i]
        set gb [lindex $gains $i+1]
        if {($ga > 0.0) == ($gb > 0.0)} {
            continue
        }
        set share [expr {$ga / ($ga - $gb)}]
        set log_f [expr {[lindex $logs $i] + $share * ([lindex $logs $i+1] - [lindex $logs $i])}]
        set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
        lappend crossings [list [expr {10.0 ** $log_f}] [expr {180.0 - abs($phase)}]]
        set last_log   $log_f
        set last_index $i
    }
    if {[llength $crossings] == 0} {
        error "no unity crossing of |T| up to [format %g $fmax] Hz"
    }
    set pm [tcl::mathfunc::min {*}[lmap crossing $crossings {lindex $crossing 1}]]

    # gain at phase crossings of odd multiples of 180 deg
    set bounds {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set pa [lindex $phases $i]
        set pb [lindex $phases $i+1]
        if {$pa == $pb} {
            continue
        }
        set low  [expr {min($pa, $pb)}]
        set high [expr {max($pa, $pb)}]
        for {set turn [expr {ceil(($low - 180.0) / 360.0)}]} \
                {180.0 + 360.0 * $turn <= $high} {set turn [expr {$turn + 1}]} {
            set share [expr {(180.0 + 360.0 * $turn - $pa) / ($pb - $pa)}]
            set gain [expr {[lindex $gains $i] + $share * ([lindex $gains $i+1] - [lindex $gains $i])}]
            lappend bounds [expr {-$gain}]
        }
    }

    # Bound the gain above the last unity crossing by its local peaks and the
    # band edge. Taking every sample would only return the first sample past
    # the crossing, which sits just below 0 dB on any loop.
    set last [expr {$count - 1}]
    for {set i [expr {$last_index + 1}]} {$i <= $last} {incr i} {
        set gain [lindex $gains $i]
        if {$i == $last
                || ($gain >= [lindex $gains $i-1] && $gain >= [lindex $gains $i+1])} {
            lappend bounds [expr {-$gain}]
        }
    }

    return [dict create \
        pm_deg    $pm \
        gm_db     [tcl::mathfunc::min {*}$bounds] \
        crossings $crossings \
        f_unity   [expr {10.0 ** $last_log}]]
}

# ==============================================================================
# Regulator state
# ==============================================================================

proc measure::alive {vout_value ibias_value} {
    variable vout_low
    variable vout_high
    return [expr {$vout_value >= $vout_low && $vout_value <= $vout_high
                  && [bias_alive $ibias_value]}]
}

proc measure::bias_alive {ibias_value} {
    variable ibias_least
    return [expr {$ibias_value > $ibias_least}]
}

# ==============================================================================
# Loop gain
# ==============================================================================

# Tian's loop gain from a voltage injection (vv at the probe node, iv through
# the probe source) and a current injection (vi, ii), each as real and
# imaginary lists. Returns the real and imaginary lists of T.
proc measure::tian {vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im} {
    set count [llength $vv_re]
    foreach list [list $vv_im $iv_re $iv_im $vi_re $vi_im $ii_re $ii_im] {
        if {[llength $list] != $count} {
            error "probe lists differ in length"
        }
    }
    set t_re {}
    set t_im {}
    foreach a $vv_re b $vv_im c $iv_re d $iv_im e $vi_re f $vi_im g $ii_re h $ii_im {
        # d = 2 (iv vi - vv ii) + vv + ii
        set p_re [expr {$c * $e - $d * $f - ($a * $g - $b * $h)}]
        set p_im [expr {$c * $f + $d * $e - ($a * $h + $b * $g)}]
        set d_re [expr {2.0 * $p_re + $a + $g}]
        set d_im [expr {2.0 * $p_im + $b + $h}]
        set size [expr {$d_re * $d_re + $d_im * $d_im}]
        if {$size == 0.0} {
            error "probe data give no loop gain"
        }

        # T = -1 / (1 - 1/d)
        set q_re [expr {1.0 - $d_re / $size}]
        set q_im [expr {$d_im / $size}]
        set size [expr {$q_re * $q_re + $q_im * $q_im}]
        if {$size == 0.0} {
            error "loop gain is infinite"
        }
        lappend t_re [expr {-$q_re / $size}]
        lappend t_im [expr {$q_im / $size}]
    }
    return [list $t_re $t_im]
}
