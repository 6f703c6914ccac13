# ------------------------------------------------------------------------------
# loops.tcl  generates the synthetic loop-gain tables of the margin cases
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set pi   [expr {acos(-1.0)}]

# ==============================================================================
# Loops
# ==============================================================================
# A loop is a product of factors in s = j f, with frequencies in Hz:
# gain A, pole p, zero z, pair fr q (complex poles), and bell f0 qz qp, which
# peaks by qp/qz at f0 when qp > qz and dips when qp < qz.

set loops {
    two_pole      {{gain 1414.2142} {pole 1e3} {pole 1e6}}
    two_pole_wide {{gain 1e4} {pole 1e2} {pole 2e6}}
    three_pole    {{gain 4} {pole 1e6} {pole 1e6} {pole 1e6}}
    unstable      {{gain 10} {pole 1e6} {pole 1e6} {pole 1e6}}
    flipped       {{gain -1e4} {pole 1e2} {pole 2e6}}
    low_gain      {{gain 0.5} {pole 1e3} {pole 1e6}}
    peak_last     {{gain 1000} {pole 1e3} {pole 5e7} {bell 5e6 0.5 6}}
    notch_first   {{gain 1e4} {pole 1e2} {pole 5e6} {bell 1e5 10 0.5}}
    peak_below    {{gain 1000} {pole 1e3} {bell 5e6 2 5}}
    pair_middle   {{gain 2} {pole 1e6} {pole 1e6} {pole 1e6} {pair 3e6 10}}
    rising        {{gain 0.5} {zero 1e3} {pole 1e5}}
}

# Folder, loop, first and last decade, points a decade, and the fmax of the
# case, which only the exact margins use.
set tables {
    margins_two_pole        two_pole      0 9  20  1e9
    margins_three_pole      three_pole    3 9  40  1e9
    margins_unstable        unstable      3 9  40  1e9
    margins_flipped         flipped       0 9  20  1e9
    margins_no_crossing     low_gain      0 9  20  1e9
    margins_peak_last       peak_last     5 8  80  1e9
    margins_peak_last_fmax  peak_last     5 8  80  3e6
    margins_notch_first     notch_first   3 7 100  1e9
    margins_peak_below      peak_below    1 9  50  1e9
    margins_pair_middle     pair_middle   5 8 100  1e9
    margins_pair_fmax       pair_middle   5 8 100  2.8e6
    margins_rising          rising        0 7  40  1e9
    stability_ok            two_pole_wide 0 9  20  1e9
    stability_dead          two_pole_wide 0 9  20  1e9
    stability_flipped       flipped       0 9  20  1e9
    stability_op_missing    two_pole_wide 0 9  20  1e9
}

# ==============================================================================
# Complex arithmetic
# ==============================================================================

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc response {loop f} {
    set t {1.0 0.0}
    foreach factor $loop {
        lassign $factor kind a b c
        switch -- $kind {
            gain {set t [multiply $t [list $a 0.0]]}
            pole {set t [divide $t [list 1.0 [expr {$f / $a}]]]}
            zero {set t [multiply $t [list 1.0 [expr {$f / $a}]]]}
            pair {
                set u [expr {1.0 - ($f / $a) ** 2}]
                set t [divide $t [list $u [expr {$f / ($a * $b)}]]]
            }
            bell {
                set u [expr {1.0 - ($f / $a) ** 2}]
                set t [multiply $t [divide [list $u [expr {$f / ($a * $b)}]] \
                                           [list $u [expr {$f / ($a * $c)}]]]]
            }
        }
    }
    return $t
}

proc gain_db {loop f} {
    lassign [response $loop $f] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

# ==============================================================================
# Tables
# ==============================================================================

proc write_table {path loop first last per_decade} {
    set chan [open $path w]
    set stability [string equal [file tail $path] stability.txt]
    if {$stability} {
        puts $chan " frequency       vv_re           vv_im           iv_re           iv_im           vi_re           vi_im           ii_re           ii_im           ea_re           ea_im          "
    } else {
        puts $chan [format " %-15s %-15s %-15s" frequency real(t) imag(t)]
    }
    for {set k [expr {$first * $per_decade}]} {$k <= $last * $per_decade} {incr k} {
        set f [expr {10.0 ** (double($k) / $per_decade)}]
        lassign [response $loop $f] re im
        if {$stability} {
            # An ideal probe: the voltage injection alone, with v = T / (1 + T),
            # and an inverting EA of 30 dB with a pole at 1 kHz, so that only
            # the lowest frequency reads 30 dB.
            set size [expr {(1.0 + $re) ** 2 + $im ** 2}]
            set v_re [expr {($re * (1.0 + $re) + $im * $im) / $size}]
            set v_im [expr {$im / $size}]
            set x [expr {$f / 1e3}]
            set ea_re [expr {-31.6227766 / (1.0 + $x * $x)}]
            set ea_im [expr {31.6227766 * $x / (1.0 + $x * $x)}]
            puts $chan [format " %.8e  %.8e  %.8e  0  0  0  0  0  0  %.8e  %.8e " \
                            $f $v_re $v_im $ea_re $ea_im]
        } else {
            puts $chan [format " %.8e  %.8e  %.8e " $f $re $im]
        }
    }
    close $chan
}

foreach {folder name first last per_decade fmax} $tables {
    file mkdir [file join $here $folder]
    set file [expr {[string match stability_* $folder] ? "stability.txt" : "loop.txt"}]
    write_table [file join $here $folder $file] [dict get $loops $name] $first $last $per_decade
}

# ==============================================================================
# Exact margins
# ==============================================================================
# Print the margins of every loop from its formula, with crossings refined by
# bisection and peaks by golden section, for the expectations of the cases.

proc phase_near {loop f reference} {
    lassign [response $loop $f] re im
    set raw [expr {atan2($im, $re) * 180.0 / $::pi}]
    return [expr {$raw - 360.0 * round(($raw - $reference) / 360.0)}]
}

proc bisect {function low high} {
    set at_low [{*}$function $low]
    for {set n 0} {$n < 80} {incr n} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$function $middle]
        if {($value > 0.0) == ($at_low > 0.0)} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc peak {loop low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set n 0} {$n < 120} {incr n} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[gain_db $loop [expr {10.0 ** $a}]] > [gain_db $loop [expr {10.0 ** $b}]]} {
            set high $b
        } else {
            set low $a
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc exact {loop first last fmax} {
    set per_decade 4000
    set top [expr {log10($fmax)}]
    set previous_log ""
    set lines {}
    set bounds {}
    set last_unity ""
    set peaks {}
    for {set k [expr {$first * $per_decade}]} {$k <= $last * $per_decade} {incr k} {
        set log_f [expr {double($k) / $per_decade}]
        if {$log_f > $top} {
            break
        }
        set f [expr {10.0 ** $log_f}]
        set gain [gain_db $loop $f]
        if {$previous_log eq ""} {
            set phase [phase_near $loop $f 0.0]
        } else {
            set phase [phase_near $loop $f $previous_phase]
        }
        if {$previous_log ne ""} {
            if {($gain > 0.0) != ($previous_gain > 0.0)} {
                set at [bisect [list apply {{loop log_f} {gain_db $loop [expr {10.0 ** $log_f}]}} $loop] \
                            $previous_log $log_f]
                set crossing_phase [phase_near $loop [expr {10.0 ** $at}] $phase]
                lappend lines [format "  unity %.6e Hz  pm %.4f deg" [expr {10.0 ** $at}] \
                                   [expr {180.0 - abs($crossing_phase)}]]
                set last_unity $at
                set peaks {}
            }
            set turn_a [expr {floor(($previous_phase + 180.0) / 360.0)}]
            set turn_b [expr {floor(($phase + 180.0) / 360.0)}]
            if {$turn_a != $turn_b} {
                set target [expr {180.0 + 360.0 * min($turn_a, $turn_b)}]
                set at [bisect [list apply {{loop target reference log_f} {
                    expr {[phase_near $loop [expr {10.0 ** $log_f}] $reference] - $target}
                }} $loop $target $phase] $previous_log $log_f]
                set margin [expr {-[gain_db $loop [expr {10.0 ** $at}]]}]
                lappend lines [format "  phase %.6e Hz  gm %.4f dB" [expr {10.0 ** $at}] $margin]
                lappend bounds $margin
            }
            if {$previous_gain > $before_gain && $previous_gain >= $gain} {
                lappend peaks [list [expr {$previous_log - 1.0 / $per_decade}] $log_f]
            }
        }
        set before_gain   [expr {$previous_log eq "" ? -Inf : $previous_gain}]
        set previous_log   $log_f
        set previous_gain  $gain
        set previous_phase $phase
    }
    foreach range $peaks {
        set at [peak $loop {*}$range]
        set margin [expr {-[gain_db $loop [expr {10.0 ** $at}]]}]
        lappend lines [format "  peak  %.6e Hz  gm %.4f dB" [expr {10.0 ** $at}] $margin]
        lappend bounds $margin
    }
    set margin [expr {-[gain_db $loop $fmax]}]
    lappend lines [format "  edge  %.6e Hz  gm %.4f dB" $fmax $margin]
    lappend bounds $margin
    lappend lines [format "  least gm %.4f dB" [tcl::mathfunc::min {*}$bounds]]
    return [join $lines \n]
}

foreach {folder name first last per_decade fmax} $tables {
    set fmax [expr {min($fmax, 10.0 ** $last)}]
    puts "$folder ($name, fmax [format %g $fmax] Hz)"
    if {[string match *flipped $folder] || $name eq "low_gain"} {
        continue
    }
    puts [exact [dict get $loops $name] $first $last $fmax]
}
