# ------------------------------------------------------------------------------
# fusrail_core.tcl  Magic layout of the bias and EA core
# ------------------------------------------------------------------------------

# ==============================================================================
# Devices
# ==============================================================================

# MOS rows hold the total W and L in um, the fingers of one drawn unit and the
# number of units, then drain, gate and source. W is split evenly over the
# units and fingers. Resistors hold w, l and snake segments, then both ends.
# Names and nets are the schematic's, with the EA's INP, INN and OUT on VREF, FB and EAOUT. Dummies
# (names from d) tie every terminal to their rail, so that LVS drops them.

# bias
array set device {
    xenp      {p   1     0.5   1   1   ENB    EN     VIN}
    xenn      {n   0.5   0.5   1   1   ENB    EN     VSS}
    xn1       {n   10    10    1   1   NBIAS  NBIAS  VSS}
    xn2a      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2b      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2c      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2d      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2e      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2f      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2g      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2h      {n   5     5     1   1   PMIR   NBIAS  RS}
    xrs       {r   0.35  238   52  -   RS     VSS}
    xp1       {p   5     20    1   1   PMIR   PMIR   VIN}
    xp2a      {p   5     20    1   1   NBIAS  PMIR   VIN}
    xp2b      {p   5     20    1   1   NBIAS  PMIR   VIN}
    xpb       {p   4     2     1   1   PBIAS  PBIAS  VIN}
    xnpb      {n   9.6   10    1   1   PBIAS  NBIAS  VSS}
    xncsrc    {p   2     2     1   1   NCAS   PBIAS  VIN}
    xnctop    {n   1     1     1   1   NCAS   NCAS   NCS}
    xncbot    {n   1     8     1   1   NCS    NCAS   VSS}
    xpcsnk    {n   5     10    1   1   PCAS   NBIAS  VSS}
    xpctop    {p   2     1     1   1   PCAS   PCAS   PCS}
    xpcbot    {p   2     8     1   1   PCS    PCAS   VIN}
    xinjsns   {n   8     2     1   1   SNS    NBIAS  VSS}
    xinjpu    {p   0.42  20    1   1   SNS    ENB    VIN}
    xinjoff   {n   0.5   0.5   1   1   SNS    ENB    VSS}
    xinj      {n   1     1     1   1   VIN    SNS    NBIAS}
    xinjpm    {n   0.42  10    1   1   PMIR   SNS    VSS}
    xinjpb    {n   0.42  10    1   1   PBIAS  SNS    VSS}
    xoffn     {n   1     0.5   1   1   NBIAS  ENB    VSS}
    xoffnc    {n   1     0.5   1   1   NCAS   ENB    VSS}
    xoffpm    {p   1     0.5   1   1   PMIR   EN     VIN}
    xoffp     {p   2     0.5   1   1   PBIAS  EN     VIN}
    xoffpc    {p   2     0.5   1   1   PCAS   EN     VIN}

    dbeta     {n   2     2     1   1   VSS    VSS    VSS}
    dpmirror  {p   2     2     1   1   VIN    VIN    VIN}
}

# error amplifier
array set device {
    xrinvp    {p   1     0.5   1   1   RANGEB RANGE  VIN}
    xrinvn    {n   0.5   0.5   1   1   RANGEB RANGE  VSS}
    xtail0    {n   6     2     1   1   TAIL   NBIAS  VSS}
    xtail1    {n   54    2     6   1   TAIL   NBIAS  TAILS}
    xtailsw   {n   10    0.5   2   1   TAILS  RANGE  VSS}
    xinp1     {n   100   1     10  1   FOLDA  VREF   TAIL}
    xinp2     {n   100   1     10  1   FOLDA  VREF   TAIL}
    xinn1     {n   100   1     10  1   FOLDB  FB     TAIL}
    xinn2     {n   100   1     10  1   FOLDB  FB     TAIL}
    xfolda0   {p   22    2     1   2   FOLDA  PBIAS  VIN}
    xfolda1   {p   218   2     5   4   FOLDA  PBIAS  FOLDAS}
    xfoldasw  {p   20    0.5   4   1   FOLDAS RANGEB VIN}
    xfoldb0   {p   22    2     1   2   FOLDB  PBIAS  VIN}
    xfoldb1   {p   218   2     5   4   FOLDB  PBIAS  FOLDBS}
    xfoldbsw  {p   20    0.5   4   1   FOLDBS RANGEB VIN}
    xcasa     {p   50    0.5   4   2   MIRIN  PCAS   FOLDA}
    xcasb     {p   50    0.5   4   2   EAOUT  PCAS   FOLDB}
    xmca      {n   25    0.5   4   2   MIRIN  NCAS   MIRA}
    xmcb      {n   25    0.5   4   2   EAOUT  NCAS   MIRB}
    xmba      {n   50    2     4   2   MIRA   MIRIN  VSS}
    xmbb      {n   50    2     4   2   MIRB   MIRIN  VSS}
    xrgain0a  {r   0.35  75    4   -   EAOUT  RH1}
    xrgain0b  {r   0.35  75    4   -   RH1    RMID}
    xrgain1a  {r   0.35  75    4   -   RMID   RL1}
    xrgain1b  {r   0.35  75    4   -   RL1    RL2}
    xrgain1c  {r   0.35  75    4   -   RL2    RL3}
    xrgain1d  {r   0.35  75    4   -   RL3    RL4}
    xrgain1e  {r   0.35  75    4   -   RL4    RL5}
    xrgain1f  {r   0.35  75    4   -   RL5    VREP}
    xreph1    {n   0.48  0.5   1   1   RMID   RMID   REPH1}
    xreph2    {n   0.48  0.5   1   1   REPH1  RMID   REPH2}
    xreph3    {n   0.48  0.5   1   1   REPH2  RMID   REPH3}
    xrephsw   {n   2     0.5   1   1   REPH3  RANGE  VSS}
    xrepsrc1  {p   10    2     2   1   RMID   PBIAS  REPHS}
    xrepsw    {p   2     0.5   1   1   REPHS  RANGEB VIN}
    xrepl     {n   0.5   0.55  1   1   VREP   VREP   REPL}
    xreplsw   {n   2     0.5   1   1   REPL   RANGEB VSS}
    xrepsrc0b {p   4     2     1   1   VREP   PBIAS  REPB}
    xrepsrc0c {p   4     2     1   1   REPB   PBIAS  REPC}
    xrepsrc0d {p   4     2     1   1   REPC   PBIAS  REPD}
    xrepsrc0e {p   4     2     1   1   REPD   PBIAS  REPE}
    xrepsrc0s {p   2     0.5   1   1   REPE   RANGE  VIN}
    xtop1     {n   1     0.5   1   1   EAOUT  EAOUT  TOPM}
    xtop2     {n   1     0.5   1   1   TOPM   TOPM   TOPS}
    xtopsw    {n   1     0.5   1   1   TOPS   RANGEB VSS}
    xclamp    {n   1     0.5   1   1   EAOUT  ENB    VSS}

    dquad     {n   20    1     2   1   VSS    VSS    VSS}
    dbeta     {n   5     5     1   1   VSS    VSS    VSS}
    dpmirror  {p   5     20    1   1   VIN    VIN    VIN}
    dmirror   {n   3.125 0.5   1   1   VSS    VSS    VSS}
    dbase     {n   6.25  2     1   1   VSS    VSS    VSS}
    dfold     {p   10.9  2     1   1   VIN    VIN    VIN}
    dcascode  {p   6.25  0.5   1   1   VIN    VIN    VIN}
}

# ==============================================================================
# Rules and pitches
# ==============================================================================

# The generator's MOS rules: gate to diffusion contact centre and gate to poly
# contact centre, which is larger on the PMOS.
set gate_to_contact 0.145
set gate_to_poly    {n 0.275 p 0.32}

set ring_gap      1.5
set group_gap     0.34
set group_margin  0.6
set line_gap      0.45
set track_pitch   0.8
set track_width   0.4
set trunk_pitch   0.8
set trunk_width   0.4
set stub_width    0.28

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via {layer x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $layer]
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${layer}_draw
}

# The kit's magic::gencell names a cell after a 30-bit hash of its parameters
# and draws into an existing cell of that name. Two of this core's parameter
# sets collide, so cells are named here, one for each distinct set, and are
# placed by their own origin.
proc generate {type instance params x y flip} {
    set params [dict merge [sky130::${type}_defaults] $params]
    catch {set params [sky130::${type}_check $params]}
    set key "$type $params"
    if {![dict exists $::cells $key]} {
        set cell ${type}_[dict size $::cells]
        dict set ::cells $key $cell
        cellname create $cell
        magic::pushstack $cell
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        magic::popstack
    }
    set orientation [expr {$flip ? "v" : "0"}]
    set placed [getcell [dict get $::cells $key] $orientation \
        child 0 0 parent [grid $x]um [grid $y]um]
    select cell $placed
    identify $instance
    select clear
}

# Highest drawn edge so far, which the next channel clears
proc reach {y} {
    set ::top [expr {max($::top, $y)}]
}

proc pin {channel net x y layer} {
    lappend ::pins [list $channel $net $x $y $layer]
}

proc body {kind} {
    return [expr {$kind eq "p" ? "VIN" : "VSS"}]
}

# Unit geometry of a MOS entry: kind, finger width, length, fingers, core size
# and the diffusion centre below the origin.
proc unit {name} {
    lassign $::device($name) kind total length fingers units
    set width [expr {$total / double($fingers * $units)}]
    set pitch [expr {$length + 2 * $::gate_to_contact}]
    set gtp [dict get $::gate_to_poly $kind]
    set corex [expr {$fingers * $pitch + 0.29}]
    set corey [expr {$width + $gtp + 0.295}]
    set diffy [expr {-($gtp + 0.035) / 2.0}]
    return [list $kind $width $length $fingers $pitch $corex $corey $diffy $gtp]
}

# ==============================================================================
# Devices and their pins
# ==============================================================================

# One MOS unit centred on x y. Sources and drains alternate over the contacts,
# and every contact gets its own stub to the channel. A unit with its own ring
# takes its gate out past the ring's left side, a grouped unit takes it from
# its middle finger. A unit given a gate channel has its gate contact turned
# to the far side and pinned there.
proc mos {name x y channel flip guard {gates ""}} {
    lassign [unit $name] kind width length fingers pitch corex corey diffy gtp
    lassign [lrange $::device($name) 5 7] drain gate source
    set turned [expr {$gates eq "" ? $flip : !$flip}]
    if {$gates eq ""} {
        set gates $channel
    }
    set cell ${name}_[incr ::count($name)]
    generate sky130_fd_pr__${kind}fet_g5v0d10v5 $cell \
        [list w [grid $width] l $length nf $fingers guard $guard topc 1 botc 0] $x $y $turned
    set sign [expr {$flip ? -1 : 1}]
    set side [expr {$turned ? -1 : 1}]
    set centre [expr {$y + $side * $diffy}]

    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        set cx [expr {$x + ($i - $fingers / 2.0) * $pitch}]
        set cy [expr {$centre + $sign * ($width / 2.0 - 0.18)}]
        pin $channel $net $cx $cy m1
    }

    set gy [expr {$centre + $side * ($width / 2.0 + $gtp)}]
    set first [expr {$x + (0.5 - $fingers / 2.0) * $pitch}]
    set last  [expr {$x + ($fingers / 2.0 - 0.5) * $pitch}]
    if {$guard} {
        set ringx [expr {($corex + 1.05) / 2.0}]
        set ringy [expr {($corey + 1.05) / 2.0}]
        set gx [expr {$x - $ringx - 0.5}]
        rect m1 $gx [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
        pin $gates $gate $gx $gy m1
        pin $channel [body $kind] [expr {$x - $ringx}] [expr {$y + $sign * $ringy}] li
        set ::extent($cell) [list [expr {$x - $ringx - 0.145}] [expr {$y - $ringy - 0.145}] \
                                 [expr {$x + $ringx + 0.145}] [expr {$y + $ringy + 0.145}]]
        reach [expr {$y + $ringy + 0.145}]
    } else {
        if {$fingers > 1} {
            rect m1 $first [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
        }
        set middle [expr {$first + (($fingers - 1) / 2) * $pitch}]
        pin $gates $gate $middle $gy m1
        set ::extent($cell) [list [expr {$x - $corex / 2.0}] [expr {$y - $corey / 2.0}] \
                                 [expr {$x + $corex / 2.0}] [expr {$y + $corey / 2.0}]]
    }
    return $cell
}

# A snake resistor with its ring's lower left corner on x y, ends on top, or
# at the bottom when flipped. The narrow variant keeps its contacts inside the
# drawn length, so Magic extracts it 4.16 um short, and every bend adds 0.13 um.
# The wide one comes out 1.2 um long, less 0.21 um a bend. The drawn length is
# set so that the extracted one is the schematic's. Segments are kept on a
# 0.01 um grid, since the generator halves them and an odd 0.005 um step
# extracts 0.37 um long.
proc resistor {name x y channel {flip 0}} {
    lassign $::device($name) kind width length segments - end1 end2
    set variant [string map {. p} [format %.2f $width]]
    lassign [dict get {0p35 {-2.16 -4.16 0.13} 0p69 {0.52 1.2 -0.21}} $variant] \
        clearance offset bend
    set heads [expr {max(0.0, $clearance + 2.16)}]
    set piece [expr {($length - $offset - ($segments - 1) * $bend) / $segments}]
    set piece [expr {round($piece * 100) / 100.0}]
    set ringx [expr {($segments * $width + ($segments - 1) * 0.48 + 1.25) / 2.0}]
    set ringy [expr {($piece + $heads + 1.25) / 2.0}]
    set cx [expr {$x + $ringx + 0.145}]
    set cy [expr {$y + $ringy + 0.145}]
    set cell ${name}_[incr ::count($name)]
    generate sky130_fd_pr__res_high_po_$variant $cell \
        [list w $width l $piece nx $segments snake 1 hv_guard 1] $cx $cy [expr {!$flip}]

    set sign [expr {$flip ? -1 : 1}]
    set step [expr {$width + 0.48}]
    set ends [expr {($segments - 1) / 2.0 * $step}]
    set ey [expr {$cy + $sign * ($piece / 2.0 + $clearance + 1.08 - $heads / 2.0)}]
    pin $channel $end1 [expr {$cx - $ends}] $ey li
    pin $channel $end2 [expr {$cx + $ends}] $ey li
    pin $channel VSS [expr {$cx - $ringx}] [expr {$cy + $sign * $ringy}] li
    reach [expr {$cy + $ringy + 0.145}]
    return [expr {$cx + $ringx + 0.145}]
}

# ==============================================================================
# Rows, groups and rings
# ==============================================================================

# Outer size of a MOS unit with its own ring
proc outer {name} {
    lassign [unit $name] kind width length fingers pitch corex corey
    return [list [expr {$corex + 1.05 + 0.29}] [expr {$corey + 1.05 + 0.29}]]
}

# Width and height of a row of single devices
proc size {names} {
    set width [expr {-$::ring_gap}]
    set height 0
    foreach name $names {
        lassign [outer $name] outerx outery
        set width [expr {$width + $outerx + $::ring_gap}]
        set height [expr {max($height, $outery)}]
    }
    return [list $width $height]
}

# Single devices with their own rings, left to right from x with their ring
# bottoms on y, facing the channel below when flipped. Neighbouring PMOS share
# one n-well so that no two wells sit closer than the 2 um that nwell.8 asks.
# The well is drawn well past the devices' own, since wells that share an edge
# across the hierarchy come out of Magic's GDS writer with slivers.
proc row {x y channel names {flip 0}} {
    set wells {}
    set run {}
    foreach name $names {
        lassign [outer $name] outerx outery
        set cell [mos $name [expr {$x + $outerx / 2.0}] [expr {$y + $outery / 2.0}] \
                      $channel $flip 1]
        if {[lindex $::device($name) 0] eq "p"} {
            lappend run $cell
        } elseif {[llength $run]} {
            lappend wells $run
            set run {}
        }
        set x [expr {$x + $outerx + $::ring_gap}]
    }
    if {[llength $run]} {
        lappend wells $run
    }
    foreach run $wells {
        lassign [bounds $run] x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    return [expr {$x - $::ring_gap}]
}

# Lines of units side by side, stacked upwards from y, the lower edge of the
# shared ring that is drawn round them later. Each line is a channel, a flip
# flag, its units and, for short gates, a channel for the gates. Units keep no
# ring of their own.
proc group {x y lines} {
    set cells {}
    set y [expr {$y + $::group_margin + 0.085}]
    foreach line $lines {
        lassign $line channel flip names gates
        set left [expr {$x + $::group_margin + 0.085}]
        set height 0
        foreach name $names {
            set height [expr {max($height, [lindex [unit $name] 6])}]
        }
        foreach name $names {
            set corex [lindex [unit $name] 5]
            lappend cells [mos $name [expr {$left + $corex / 2.0}] [expr {$y + $height / 2.0}] \
                               $channel $flip 0 $gates]
            set left [expr {$left + $corex + $::group_gap}]
        }
        set y [expr {$y + $height + $::line_gap}]
    }
    return $cells
}

proc bounds {cells} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach cell $cells {
        lassign $::extent($cell) a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Shared ring round grouped units, tied at its top left corner, or at its
# bottom left corner when flipped
proc ring {kind channel cells {flip 0}} {
    lassign [bounds $cells] x1 y1 x2 y2
    set m $::group_margin
    set x1 [expr {$x1 - $m}]
    set y1 [expr {$y1 - $m}]
    set x2 [expr {$x2 + $m}]
    set y2 [expr {$y2 + $m}]
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$kind eq "p"} {
        sky130::mvnwell_draw
    } else {
        sky130::mvsubconn_guard_draw
    }
    pin $channel [body $kind] $x1 [expr {$flip ? $y1 : $y2}] li
    reach [expr {$y2 + 0.085}]
    return [expr {$x2 + 0.085}]
}

# ==============================================================================
# Channels
# ==============================================================================

# Channel over the rows below, its first track 1 um over their highest edge.
# An entry of several nets shares one track. Returns the lower edge of the
# next row. Where rows face the channel from both sides, the lower row's nets
# take the lower tracks, so that no stubs of two nets reach past each other.
proc tracks {name nets} {
    set y0 [grid [expr {$::top + 1.0}]]
    lappend ::channels $name $y0 1 $nets
    set ::top [expr {$y0 + ([llength $nets] - 1) * $::track_pitch}]
    return [grid [expr {$::top + 2.0}]]
}

# Every pin runs on metal2 straight to its net's metal3 track in the channel
# of its row, from above or below. Ports, and nets that meet in more than one
# channel, run on metal4 trunks at the left, or where trunk_at puts them. The
# trunks carry the port labels.
proc route {} {
    foreach {channel y0 direction nets} $::channels {
        set index 0
        foreach entry $nets {
            set y [expr {$y0 + $direction * $index * $::track_pitch}]
            foreach net $entry {
                set track($channel,$net) $y
            }
            lappend ys($channel) $y
            incr index
        }
    }

    # stubs
    foreach item $::pins {
        lassign $item channel net x y layer
        if {![info exists track($channel,$net)]} {
            error "channel $channel has no track for $net"
        }
        set low  [tcl::mathfunc::min {*}$ys($channel)]
        set high [tcl::mathfunc::max {*}$ys($channel)]
        if {$y > $low - 0.5 && $y < $high + 0.5} {
            error "pin of $net at $x $y is not clear of channel $channel"
        }
        set ty $track($channel,$net)
        lappend span($channel,$net) $x
        lappend stubs($channel) [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        set half [expr {$::stub_width / 2.0}]
        rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        if {$layer eq "li"} {
            rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            via mcon $x $y
        }
        via via1 $x $y
        lappend landing($channel,$net) $x
    }

    # A stub that lands within a via2 of another of its net joins it on metal2.
    foreach key [array names landing] {
        set ty $track($key)
        set last ""
        foreach x [lsort -real $landing($key)] {
            if {$last ne "" && $x - $last < 0.5} {
                rect m2 [expr {$last - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
                continue
            }
            via via2 $x $ty
            set last $x
        }
    }

    # Stubs of two nets that reach past each other at one x would short on
    # metal2, which LVS reports far from the cause.
    foreach channel [array names stubs] {
        set list $stubs($channel)
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net x y1 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other ox oy1 oy2
                set dx [expr {abs($x - $ox)}]
                if {$net ne $other && $dx < 0.45 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
                    error "stubs of $net and $other cross at x $x in channel $channel"
                }
            }
        }
    }

    # trunks
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lappend used($net) $channel
    }
    set order $::ports
    foreach {channel y0 direction nets} $::channels {
        foreach net [concat {*}$nets] {
            if {[info exists used($net)] && [llength $used($net)] > 1 && $net ni $order} {
                lappend order $net
            }
        }
    }
    set trunks {}
    set x 1.0
    foreach net $order {
        if {[dict exists $::trunk_at $net]} {
            dict set trunks $net [dict get $::trunk_at $net]
        } else {
            dict set trunks $net $x
            set x [expr {$x + $::trunk_pitch}]
        }
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] channel net
        set xs $span($key)
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
            lappend reach($net) $track($key)
        }
        set ty $track($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        lappend shared($channel,$ty) [list $x1 $x2 $net]
        set half [expr {$::track_width / 2.0}]
        rect m3 [expr {$x1 - $half}] [expr {$ty - $half}] [expr {$x2 + $half}] [expr {$ty + $half}]
    }
    foreach key [array names shared] {
        set spans [lsort -real -index 0 $shared($key)]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] - end net
            lassign [lindex $spans $i] start - other
            if {$start - $end < $::track_width + 0.3} {
                error "$net and $other overlap on their shared track in [lindex [split $key ,] 0]"
            }
        }
    }

    dict for {net x} $trunks {
        if {![info exists reach($net)]} {
            puts "no pin on $net, so its trunk is a stub"
            set reach($net) {}
        }
        set levels [expr {[llength $reach($net)] ? $reach($net) : 0.0}]
        set half [expr {$::trunk_width / 2.0}]
        set top [expr {[tcl::mathfunc::max {*}$levels] + 2.0}]
        rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$levels] - $half}] [expr {$x + $half}] $top
        foreach y $reach($net) {
            via via3 $x $y
        }
        if {$net in $::ports} {
            box values [grid [expr {$x - $half}]]um [grid [expr {$top - 0.8}]]um \
                [grid [expr {$x + $half}]]um [grid $top]um
            label $net c m4
            port make
        }
    }
}

# ==============================================================================
# Placement
# ==============================================================================

set ports {VIN VSS EN RANGE VREF FB EAOUT NBIAS}
set root [pwd]
set pins {}
set cells {}
set trunk_at {}
set top 0.0
set left 23.0

load fusrail_core
units internal
snap internal

# ==============================================================================
# EA rows
# ==============================================================================

# The quad's lower line faces the only channel under the rows.
set channels {c0 6.0 -1 {VSS FOLDA VREF TAIL FOLDB FB}}
set y 7.0

# input cross-quad and tail
set x [ring n c1 [group $left $y {
    {c0 1 {dquad xinp1 xinn1 dquad}}
    {c1 0 {dquad xinn2 xinp2 dquad}}
}]]
row [expr {$x + $ring_gap}] $y c1 {xtail1 xtail0 xtailsw}
set y [tracks c1 {VSS FOLDB FB TAIL FOLDA VREF NBIAS TAILS RANGE}]

# fold sources
set right [ring p c2 [group $left $y {{c2 0 {
    dfold xfolda1 xfoldb1 xfolda1 xfoldb1 xfolda0 xfoldb0
    xfoldb0 xfolda0 xfoldb1 xfolda1 xfoldb1 xfolda1 dfold
}}}]]
set y [tracks c2 {FOLDA FOLDB PBIAS FOLDAS FOLDBS VIN PCAS}]

# PMOS cascodes, and the fold switches at the far right
# At L = 0.5 a cascode's gate sits between contacts 0.4 um apart, too close for
# a stub, so both cascode groups turn their gate contacts to the far channel.
ring p c3 [group $left $y {{c3 0 {dcascode xcasa xcasb xcasb xcasa dcascode} c2}}]
set switches {xfoldasw xfoldbsw xrinvp}
row [expr {$right - [lindex [size $switches] 0]}] $y c3 $switches
set y [tracks c3 {FOLDA FOLDB VIN FOLDAS FOLDBS RANGEB RANGE MIRIN EAOUT MIRA MIRB VSS}]

# NMOS cascodes and mirror facing down, clamps facing up and level with the
# mirror's top
# The cascodes sit over the PMOS ones, so that the EAOUT drains of both meet
# on one stub each.
set x [ring n c3 [group $left $y {{c3 1 {dmirror xmca xmcb xmcb xmca dmirror} c4}}] 1]
set output [expr {$x + $ring_gap / 2.0}]
set clamps {xclamp xtop1 xtop2 xtopsw xrinvn}
lassign [size $clamps] width height
set mirror [group [expr {$x + 2 * $ring_gap + $width}] $y {{c3 1 {dbase xmba xmbb xmbb xmba dbase}}}]
ring n c3 $mirror 1
lassign [bounds $mirror] - - - high
row [expr {$x + $ring_gap}] [expr {$high + $group_margin + 0.085 - $height}] c4 $clamps
set y [tracks c4 {
    NCAS TOPM TOPS ENB VSS RANGEB RANGE EAOUT VIN PBIAS VREP RMID
    {REPHS REPH3 REPH2 REPH1 RH1 RL1 RL2 RL3 RL4 RL5 REPL REPE REPD REPC REPB}
}]

# gain string and replicas, facing down
# PMOS keep 3 um from the rings beside them, so that the wells stay 2 um apart.
set x [row $left $y c4 {xrepsw xrepsrc1} 1]
set x [row [expr {$x + 3.0}] $y c4 {xrephsw xreph3 xreph2 xreph1} 1]
foreach name {xrgain0a xrgain0b xrgain1a xrgain1b xrgain1c xrgain1d xrgain1e xrgain1f} {
    set x [resistor $name [expr {$x + $ring_gap}] $y c4 1]
}
set x [row [expr {$x + $ring_gap}] $y c4 {xreplsw xrepl} 1]
row [expr {$x + 3.0}] $y c4 {xrepsrc0s xrepsrc0e xrepsrc0d xrepsrc0c xrepsrc0b} 1

# ==============================================================================
# Bias rows
# ==============================================================================

set y [grid [expr {$top + 3.0}]]

# beta multiplier
# xn1, xnpb and xinjsns keep one finger each. At half the width they fall in
# another model bin, which moved the extracted unit current by 6 %.
# The pair units sit level with the top of xn1, because the ring's thick-oxide
# band alone is under the 0.6 um of hvi.1 wherever no device reaches it.
set lift [expr {[lindex [unit xn1] 1] - [lindex [unit xn2a] 1]}]
set step [expr {[lindex [unit xn2a] 5] + $group_gap}]
set beta [group $left [expr {$y + $lift}] {{c5 0 {dbeta xn2a xn2b xn2c xn2d}}}]
lappend beta {*}[group [expr {$left + 5 * $step}] $y {{c5 0 {xn1}}}]
set x [expr {$left + 5 * $step + [lindex [unit xn1] 5] + $group_gap}]
lappend beta {*}[group $x [expr {$y + $lift}] {{c5 0 {xn2e xn2f xn2g xn2h dbeta}}}]
set x [ring n c5 $beta]
row [expr {$x + $ring_gap}] $y c5 {xnpb xinjsns xpcsnk xoffn}
set y [tracks c5 {VSS PMIR NBIAS RS PBIAS SNS PCAS ENB}]

# PMOS mirror
ring p c6 [group $left $y {{c6 0 {dpmirror xp2a xp1 xp2b dpmirror}}}]
set y [tracks c6 {VIN PMIR NBIAS}]

# bias NMOS, one width to a ring for the same hvi.1 band
set x [ring n c7 [group $left $y {{c7 0 {xinj xnctop xncbot}}}]]
set x [ring n c7 [group [expr {$x + $ring_gap}] $y {{c7 0 {xinjpb xinjpm}}}]]
row [expr {$x + $ring_gap}] $y c7 {xinjoff xenn xoffnc}
set y [tracks c7 {VSS SNS NBIAS NCS NCAS PBIAS VIN PMIR ENB EN}]

# bias PMOS
set x [ring p c8 [group $left $y {{c8 0 {xpb xncsrc xpctop xpcbot xinjpu}}}]]
set x [row [expr {$x + 3.0}] $y c8 {xenp xoffpm xoffp xoffpc}]
# 52 segments keep xrs as low as the PMOS ring
resistor xrs [expr {$x + 3.0}] $y c8
tracks c8 {VIN PBIAS NCAS PCAS PCS SNS ENB EN PMIR VSS RS}

# ==============================================================================
# Wiring
# ==============================================================================

# each device drawn as often as its units
foreach name [array names device] {
    lassign $device($name) kind - - - units
    set wanted [expr {$kind in {n p} ? $units : 1}]
    if {[string match x* $name] && [lindex [array get count $name] 1] != $wanted} {
        error "$name is drawn [lindex [array get count $name] 1] times, not $wanted"
    }
}

# EAOUT rises beside the NMOS cascodes, from their channel to the string's.
dict set trunk_at EAOUT $output

route

# ==============================================================================
# Output
# ==============================================================================

select top cell
file mkdir $root/build/gds
cd $root/build/gds
writeall force
gds write fusrail_core.gds
quit -noprompt
