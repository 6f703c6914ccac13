# ------------------------------------------------------------------------------
# fusrail_core.tcl  Magic layout of the input stages, bias and EA
# ------------------------------------------------------------------------------

# ==============================================================================
# Devices
# ==============================================================================

# MOS rows hold the total W and L in um, the fingers of one drawn unit and the
# number of units, then drain, gate and source. W is split evenly over the
# units and fingers. Resistors hold w, l and snake segments, then both ends.
# Names and nets are the schematic's, with the EA's INP, INN and OUT on VREF,
# FB and EAOUT. Dummies (names from d) tie every terminal to their rail, so
# that LVS drops them.

# input stages
array set device {
    xenin     {n   1     1     1   1   ENX    EN     VSS}
    xenpu1    {p   0.42  20    1   1   ENX    VSS    ENP1}
    xenpu2    {p   0.42  20    1   1   ENP1   VSS    ENP2}
    xenpu3    {p   0.42  20    1   1   ENP2   VSS    ENP3}
    xenpu4    {p   0.42  20    1   1   ENP3   VSS    VIN}
    xenhy     {p   0.42  10    1   1   ENX    ENI    VIN}
    xeni1p    {p   4     1     2   1   ENI    ENX    VIN}
    xeni1n    {n   2     1     2   1   ENI    ENX    VSS}
    xenb1p    {p   4     1     2   1   ENB    ENI    VIN}
    xenb1n    {n   2     1     2   1   ENB    ENI    VSS}
    xrgin     {n   1     3     1   1   RGX    RANGE  RGS}
    xrgen     {n   1     1     1   1   RGS    ENI    VSS}
    xrgpu     {p   0.42  6     1   1   RGX    PBIAS  VIN}
    xrgoff    {p   0.42  1     1   1   RGX    ENI    VIN}
    xrgp      {p   2     1     1   1   RANGEI RGX    VIN}
    xrgn      {n   1     1     1   1   RANGEI RGX    VSS}
    xt0in     {n   1     3     1   1   T0X    TRIM0  T0S}
    xt0en     {n   1     1     1   1   T0S    ENI    VSS}
    xt0pu     {p   0.42  6     1   1   T0X    PBIAS  VIN}
    xt0off    {p   0.42  1     1   1   T0X    ENI    VIN}
    xt0p      {p   2     1     1   1   SHORT1 T0X    VIN}
    xt0n      {n   1     1     1   1   SHORT1 T0X    VSS}
    xt1in     {n   1     3     1   1   T1X    TRIM1  T1S}
    xt1en     {n   1     1     1   1   T1S    ENI    VSS}
    xt1pu     {p   0.42  6     1   1   T1X    PBIAS  VIN}
    xt1off    {p   0.42  1     1   1   T1X    ENI    VIN}
    xt1p      {p   2     1     1   1   SHORT2 T1X    VIN}
    xt1n      {n   1     1     1   1   SHORT2 T1X    VSS}
    xt2in     {n   1     3     1   1   T2X    TRIM2  T2S}
    xt2en     {n   1     1     1   1   T2S    ENI    VSS}
    xt2pu     {p   0.42  6     1   1   T2X    PBIAS  VIN}
    xt2off    {p   0.42  1     1   1   T2X    ENI    VIN}
    xt2p      {p   2     1     1   1   SHORT4 T2X    VIN}
    xt2n      {n   1     1     1   1   SHORT4 T2X    VSS}
    xt3in     {n   1     3     1   1   T3X    TRIM3  T3S}
    xt3en     {n   1     1     1   1   T3S    ENI    VSS}
    xt3pu     {p   0.42  6     1   1   T3X    PBIAS  VIN}
    xt3off    {p   0.42  1     1   1   T3X    ENI    VIN}
    xt3ap     {p   2     1     1   1   T3N    T3X    VIN}
    xt3bp     {p   2     1     1   1   T3N    ENI    VIN}
    xt3an     {n   2     1     2   1   T3N    T3X    T3M}
    xt3bn     {n   2     1     2   1   T3M    ENI    VSS}
    xt3p      {p   2     1     1   1   SHORT8 T3N    VIN}
    xt3n      {n   1     1     1   1   SHORT8 T3N    VSS}
}

# bias
array set device {
    xn1       {n   10    10    1   1   NBIAS  NBIAS  VSS}
    xn2a      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2b      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2c      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2d      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2e      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2f      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2g      {n   5     5     1   1   PMIR   NBIAS  RS}
    xn2h      {n   5     5     1   1   PMIR   NBIAS  RS}
    xrs       {r   0.35  238   12  -   RS     VSS}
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
    xoffpm    {p   1     0.5   1   1   PMIR   ENI    VIN}
    xoffp     {p   2     0.5   1   1   PBIAS  ENI    VIN}
    xoffpc    {p   2     0.5   1   1   PCAS   ENI    VIN}
    xpbsns    {p   2     2     1   1   PBRDY  PBIAS  VIN}
    xpbsnk    {n   0.42  20    1   1   PBRDY  NBIAS  VSS}
    xpboff    {n   1     0.5   1   1   PBRDY  ENB    VSS}
    xpbsw     {p   2     0.5   1   1   PBPULL PBRDY  PBIAS}
    xpbpull   {n   10    1     1   1   PBPULL NBIAS  VSS}

    dbeta     {n   5     5     1   1   VSS    VSS    VSS}
    dpmirror  {p   5     20    1   1   VIN    VIN    VIN}
}

# error amplifier
array set device {
    xrinvp    {p   1     0.5   1   1   RANGEB RANGEI VIN}
    xrinvn    {n   0.5   0.5   1   1   RANGEB RANGEI VSS}
    xtail0    {n   6     2     1   1   TAIL   NBIAS  VSS}
    xtail1    {n   54    2     6   1   TAIL   NBIAS  TAILS}
    xtailsw   {n   10    0.5   2   1   TAILS  RANGEI VSS}
    xinp1     {n   100   1     10  1   FOLDA  VREF   TAIL}
    xinp2     {n   100   1     10  1   FOLDA  VREF   TAIL}
    xinn1     {n   100   1     10  1   FOLDB  FB     TAIL}
    xinn2     {n   100   1     10  1   FOLDB  FB     TAIL}
    xfolda0   {p   52    4     2   2   FOLDA  PBIAS  VIN}
    xfolda1   {p   218   2     4   4   FOLDA  PBIAS  FOLDAS}
    xfoldasw  {p   20    0.5   4   1   FOLDAS RANGEB VIN}
    xfoldb0   {p   52    4     2   2   FOLDB  PBIAS  VIN}
    xfoldb1   {p   218   2     4   4   FOLDB  PBIAS  FOLDBS}
    xfoldbsw  {p   20    0.5   4   1   FOLDBS RANGEB VIN}
    xcasa     {p   50    0.5   4   2   MIRIN  PCAS   FOLDA}
    xcasb     {p   50    0.5   4   2   EAOUT  PCAS   FOLDB}
    xmca      {n   25    0.5   2   2   MIRIN  NCAS   MIRA}
    xmcb      {n   25    0.5   2   2   EAOUT  NCAS   MIRB}
    xmba      {n   100   4     4   2   MIRA   MIRIN  VSS}
    xmbb      {n   100   4     4   2   MIRB   MIRIN  VSS}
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
    xrephsw   {n   2     0.5   1   1   REPH3  RANGEI VSS}
    xrepsrc1  {p   10    2     2   1   RMID   PBIAS  REPHS}
    xrepsw    {p   2     0.5   1   1   REPHS  RANGEB VIN}
    xrepl     {n   0.5   0.55  1   1   VREP   VREP   REPL}
    xreplsw   {n   2     0.5   1   1   REPL   RANGEB VSS}
    xrepsrc0b {p   4     2     1   1   VREP   PBIAS  REPB}
    xrepsrc0c {p   4     2     1   1   REPB   PBIAS  REPC}
    xrepsrc0d {p   4     2     1   1   REPC   PBIAS  REPD}
    xrepsrc0e {p   4     2     1   1   REPD   PBIAS  REPE}
    xrepsrc0s {p   2     0.5   1   1   REPE   RANGEI VIN}
    xtop1     {n   1     0.5   1   1   EAOUT  EAOUT  TOPM}
    xtop2     {n   1     0.5   1   1   TOPM   TOPM   TOPS}
    xtopsw    {n   1     0.5   1   1   TOPS   RANGEB VSS}
    xclamp    {n   1     0.5   1   1   EAOUT  ENB    VSS}

    dquad     {n   20    1     2   1   VSS    VSS    VSS}
    dmirror   {n   6.25  0.5   1   1   VSS    VSS    VSS}
    dbase     {n   12.5  4     1   1   VSS    VSS    VSS}
    dfold     {p   13.625 2    1   1   VIN    VIN    VIN}
    dcascode  {p   6.25  0.5   1   1   VIN    VIN    VIN}
}

# Generator options beyond the table's. The cascodes take metal1 only where
# their stubs land, which halves the coupling between drain and source strips
# that the EA's output sees.
array set drawing {
    xcasa     {viadrn 1 viasrc 1}
    xcasb     {viadrn 1 viasrc 1}
    xmca      {viadrn 1 viasrc 1}
    xmcb      {viadrn 1 viasrc 1}
}

# Nets that may lie beside PBIAS, in a channel or among the trunks
set quiet {VIN VSS NBIAS NCAS PCAS}

# ==============================================================================
# Rules and pitches
# ==============================================================================

# The generator's MOS rules: gate to diffusion contact centre and gate to poly
# contact centre, which is larger on the PMOS.
set gate_to_contact 0.145
set gate_to_poly    {n 0.275 p 0.32}

set ring_gap      1.5
set well_gap      3.0
set group_gap     0.34
set group_margin  0.6
set line_gap      0.45
set track_pitch   0.8
set track_width   0.4
set trunk_pitch   0.8
set trunk_width   0.4
set stub_width    0.28
set gate_reach    0.8
set channel_gap   0.6
set row_gap       1.2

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

# Metal1 over a ring's local interconnect, with contacts along every side of
# the centreline rectangle. Gaps are y ranges left open on the left side,
# where a gate leaves the ring on metal1.
proc strap {x1 y1 x2 y2 {gaps {}}} {
    set half 0.085
    foreach y [list $y1 $y2] {
        box values [grid [expr {$x1 - $half}]]um [grid [expr {$y - $half}]]um \
            [grid [expr {$x2 + $half}]]um [grid [expr {$y + $half}]]um
        sky130::mcon_draw horz
    }
    set pieces [list [list $x2 [expr {$y1 - $half}] [expr {$y2 + $half}]]]
    set start [expr {$y1 - $half}]
    foreach {low high} $gaps {
        lappend pieces [list $x1 $start $low]
        set start $high
    }
    lappend pieces [list $x1 $start [expr {$y2 + $half}]]
    foreach piece $pieces {
        lassign $piece x ya yb
        if {$yb - $ya < 0.3} {
            continue
        }
        box values [grid [expr {$x - $half}]]um [grid $ya]um \
            [grid [expr {$x + $half}]]um [grid $yb]um
        sky130::mcon_draw vert
    }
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
# takes its gate out past the ring's left side, through a gap in the ring's
# strap, and ties its ring at both corners that face the channel. A grouped
# unit takes its gate from its middle finger. A unit given a gate channel has
# its gate contact turned to the far side and pinned there.
proc mos {name x y channel flip guard {gates ""}} {
    lassign [unit $name] kind width length fingers pitch corex corey diffy gtp
    lassign [lrange $::device($name) 5 7] drain gate source
    set turned [expr {$gates eq "" ? $flip : !$flip}]
    if {$gates eq ""} {
        set gates $channel
    }
    set cell ${name}_[incr ::count($name)]
    set params [list w [grid $width] l $length nf $fingers guard $guard topc 1 botc 0]

    # Partial contact metal is anchored at the end where the stubs land, which
    # is the generator's top unless the unit is turned against its channel.
    if {[info exists ::drawing($name)]} {
        set anchor [expr {$turned == $flip ? "-" : "+"}]
        dict for {key value} $::drawing($name) {
            dict set params $key $anchor$value
        }
    }
    generate sky130_fd_pr__${kind}fet_g5v0d10v5 $cell $params $x $y $turned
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
        set gx [expr {$x - $ringx - $::gate_reach}]
        rect m1 $gx [expr {$gy - 0.115}] $last [expr {$gy + 0.115}]
        pin $gates $gate $gx $gy m1
        strap [expr {$x - $ringx}] [expr {$y - $ringy}] [expr {$x + $ringx}] [expr {$y + $ringy}] \
            [list [expr {$gy - 0.5}] [expr {$gy + 0.5}]]
        foreach rx [list [expr {$x - $ringx}] [expr {$x + $ringx}]] {
            pin $channel [body $kind] $rx [expr {$y + $sign * $ringy}] m1
        }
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
# 0.01 um grid, since the generator halves them and a segment on an odd
# 0.005 um step extracts about 0.09 um long.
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
    strap [expr {$cx - $ringx}] [expr {$cy - $ringy}] [expr {$cx + $ringx}] [expr {$cy + $ringy}]
    foreach rx [list [expr {$cx - $ringx}] [expr {$cx + $ringx}]] {
        pin $channel VSS $rx [expr {$cy + $sign * $ringy}] m1
    }
    set ::extent($cell) [list $x $y [expr {$cx + $ringx + 0.145}] [expr {$cy + $ringy + 0.145}]]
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

# Nets and positions of the pins of a grouped unit whose core starts at x
proc unit_pins {name x} {
    lassign [unit $name] kind width length fingers pitch corex
    lassign [lrange $::device($name) 5 7] drain gate source
    set centre [expr {$x + $corex / 2.0}]
    set pins {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend pins [expr {$i % 2 ? $drain : $source}] \
            [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
    }
    lappend pins $gate [expr {$centre + (0.5 - $fingers / 2.0 + ($fingers - 1) / 2) * $pitch}]
    return $pins
}

# Track index of every net of a channel already listed
proc slots {channel} {
    set slots {}
    foreach {name y0 direction nets} $::channels {
        if {$name eq $channel} {
            set index 0
            foreach entry $nets {
                foreach net $entry {
                    dict set slots $net $index
                }
                incr index
            }
        }
    }
    return $slots
}

# A unit facing down onto a channel clashes with a pin already there from
# below when their stubs would reach past each other: within 0.5 um, with the
# upper stub's track no higher than the lower one's.
proc clash {pins taken slots} {
    foreach {net x} $pins {
        foreach {other ox} $taken {
            if {$net ne $other && abs($x - $ox) < 0.5
                    && [dict get $slots $net] <= [dict get $slots $other]} {
                return 1
            }
        }
    }
    return 0
}

# Lines of units side by side, stacked upwards from y, the lower edge of the
# shared ring that is drawn round them later. Each line is a channel, a flip
# flag, its units and, for short gates, a channel for the gates. Units keep no
# ring of their own. A line marked to slide faces down onto a channel that
# already holds pins from below, and moves each unit right until no stub of
# its own reaches past one of those.
proc group {x y lines} {
    set cells {}
    set y [expr {$y + $::group_margin + 0.085}]
    foreach line $lines {
        lassign $line channel flip names gates slide
        set taken {}
        if {$slide ne ""} {
            set slots [slots $channel]
            foreach item $::pins {
                lassign $item pinned net px
                if {$pinned eq $channel} {
                    lappend taken $net $px
                }
            }
        }
        set left [expr {$x + $::group_margin + 0.085}]
        set height 0
        foreach name $names {
            set height [expr {max($height, [lindex [unit $name] 6])}]
        }
        foreach name $names {
            set corex [lindex [unit $name] 5]
            while {$slide ne "" && [clash [unit_pins $name $left] $taken $slots]} {
                set left [expr {$left + 0.05}]
            }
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

# Shared ring round grouped units, strapped on metal1 and tied at its two
# corners on the channel's side, and at the two on the far side when a far
# channel is given. A flipped ring faces the channel below.
proc ring {kind channel cells {flip 0} {far ""}} {
    lassign [bounds $cells] x1 y1 x2 y2
    set m $::group_margin
    set x1 [grid [expr {$x1 - $m}]]
    set y1 [grid [expr {$y1 - $m}]]
    set x2 [grid [expr {$x2 + $m}]]
    set y2 [grid [expr {$y2 + $m}]]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "p"} {
        sky130::mvnwell_draw
    } else {
        sky130::mvsubconn_guard_draw
    }
    strap $x1 $y1 $x2 $y2
    set near [expr {$flip ? $y1 : $y2}]
    set away [expr {$flip ? $y2 : $y1}]
    foreach x [list $x1 $x2] {
        pin $channel [body $kind] $x $near m1
        if {$far ne ""} {
            pin $far [body $kind] $x $away m1
        }
    }
    reach [expr {$y2 + 0.085}]
    return [expr {$x2 + 0.085}]
}

# ==============================================================================
# Channels
# ==============================================================================

# Channel over the rows below, its first track channel_gap over their highest
# edge.
# An entry of several nets shares one track. Returns the lower edge of the
# next row. Where rows face the channel from both sides, the lower row's nets
# take the lower tracks, so that no stubs of two nets reach past each other.
proc tracks {name nets} {
    set y0 [grid [expr {$::top + $::channel_gap}]]
    lappend ::channels $name $y0 1 $nets
    set ::top [expr {$y0 + ([llength $nets] - 1) * $::track_pitch}]
    return [grid [expr {$::top + $::row_gap}]]
}

# Every pin runs on metal2 straight to its net's metal3 track in the channel
# of its row, from above or below. A net listed twice in a channel has a track
# near each side, and each pin takes the nearer one. Nets that meet in more
# than one channel or on two tracks, and every port, run on metal4 trunks: at
# the left edge, or where trunk_at puts them. The trunks carry the port labels.
proc route {} {
    foreach {channel y0 direction nets} $::channels {
        set index 0
        foreach entry $nets {
            set y [expr {$y0 + $direction * $index * $::track_pitch}]
            foreach net $entry {
                lappend slots($channel,$net) $index
            }
            set level($channel,$index) $y
            lappend ys($channel) $y
            incr index
        }
    }

    # stubs
    foreach item $::pins {
        lassign $item channel net x y layer
        if {![info exists slots($channel,$net)]} {
            error "channel $channel has no track for $net"
        }
        set low  [tcl::mathfunc::min {*}$ys($channel)]
        set high [tcl::mathfunc::max {*}$ys($channel)]
        if {$y > $low - 0.5 && $y < $high + 0.5} {
            error "pin of $net at $x $y is not clear of channel $channel"
        }
        set index [lindex $slots($channel,$net) 0]
        foreach other $slots($channel,$net) {
            if {abs($level($channel,$other) - $y) < abs($level($channel,$index) - $y)} {
                set index $other
            }
        }
        set ty $level($channel,$index)
        set key $channel,$net,$index
        lappend span($key) $x
        lappend stubs($channel) [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        set half [expr {$::stub_width / 2.0}]
        rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        if {$layer eq "li"} {
            rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            via mcon $x $y
        }
        via via1 $x $y
        lappend landing($key) $x
    }

    # A stub that lands within a via2 of the one before it, of its net, joins
    # it on metal2 and shares its via.
    foreach key [array names landing] {
        lassign [split $key ,] channel net index
        set ty $level($channel,$index)
        set last ""
        foreach x [lsort -real $landing($key)] {
            if {$last ne "" && $x - $last < 0.5} {
                rect m2 [expr {$last - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
            } else {
                via via2 $x $ty
            }
            set last $x
        }
    }

    # Stubs of two nets that reach past each other at one x would short on
    # metal2, which LVS reports far from the cause.
    set crossings {}
    foreach channel [array names stubs] {
        set list $stubs($channel)
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net x y1 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other ox oy1 oy2
                set dx [expr {abs($x - $ox)}]
                if {$net ne $other && $dx < 0.45 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
                    lappend crossings "$net and $other at x [grid $x] in $channel"
                }
            }
        }
    }
    if {[llength $crossings]} {
        error "stubs cross: [join $crossings {; }]"
    }

    # PBIAS between quiet neighbours in every channel
    foreach key [array names span *,PBIAS,*] {
        lassign [split $key ,] channel net index
        foreach other [array names span $channel,*] {
            lassign [split $other ,] - neighbour slot
            if {abs($slot - $index) == 1 && $neighbour ni $::quiet} {
                error "PBIAS lies beside $neighbour in channel $channel"
            }
        }
    }

    # trunks
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lappend used($net) $channel
    }
    set order $::lead
    foreach net $::ports {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach {channel y0 direction nets} $::channels {
        foreach net [concat {*}$nets] {
            if {[info exists used($net)] && [llength $used($net)] > 1 && $net ni $order} {
                lappend order $net
            }
        }
    }
    foreach net $::inner {
        set order [concat [lsearch -all -inline -exact -not $order $net] $net]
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
    if {$x - $::trunk_pitch + $::trunk_width > $::lane} {
        error "west trunks reach [expr {$x - $::trunk_pitch}], past their lane of $::lane um"
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] channel net index
        set ty $level($channel,$index)
        set xs $span($key)
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
            lappend reach($net) $ty
        }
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

    set half [expr {$::trunk_width / 2.0}]
    set lines {}
    dict for {net x} $trunks {
        if {![info exists reach($net)]} {
            puts "no pin on $net, so its trunk is a stub"
            set reach($net) {}
        }
        set levels [expr {[llength $reach($net)] ? $reach($net) : 0.0}]
        set bottom [expr {[tcl::mathfunc::min {*}$levels] - $half}]
        set top [expr {[tcl::mathfunc::max {*}$levels] + ($net in $::ports ? 2.0 : $half)}]
        lappend lines [list $net $x $bottom $top]
        rect m4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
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

    # Trunks may share a lane only where they do not meet, and PBIAS has
    # quiet trunks beside it.
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $lines $i] net x bottom top
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $lines $j] other ox obottom otop
            if {$bottom < $otop + 0.3 && $obottom < $top + 0.3} {
                set dx [expr {abs($x - $ox)}]
                if {$dx < $::trunk_width + 0.3} {
                    error "trunks of $net and $other meet at x $x"
                }
                set neighbour [expr {$net eq "PBIAS" ? $other : $net}]
                if {$dx < $::trunk_pitch + 0.05 && "PBIAS" in [list $net $other]
                        && $neighbour ni $::quiet} {
                    error "PBIAS has the trunk of $neighbour beside it"
                }
            }
        }
    }
}

# ==============================================================================
# Placement
# ==============================================================================

set ports {VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF FB EAOUT NBIAS ENI ENB
           SHORT1 SHORT2 SHORT4 SHORT8}

# PBIAS leads the west trunks between VIN and NBIAS, and EAOUT takes the
# innermost one, nearest its devices, beside SHORT8, which ends far below it.
set lead  {VSS VIN PBIAS NBIAS FOLDA FOLDB}
set inner {EAOUT}
set root [pwd]
set pins {}
set cells {}
set channels {}
set trunk_at {}
set top 0.0
set left 18.2
set lane [expr {$left - 0.5}]

load fusrail_core
units internal
snap internal

# ==============================================================================
# Input stages and bias
# ==============================================================================

# Channel under the first row, for its ring's ties
set bottom {VIN}
set y0 [expr {1.0 + ([llength $bottom] - 1) * $track_pitch}]
lappend channels cbot $y0 -1 $bottom
set y [expr {$y0 + 1.0}]

# EN's hold pull-up, four PMOS of 20 um in one line
ring p cb1 [group $left $y {{cb1 0 {xenpu1 xenpu2 xenpu3 xenpu4}}}] 0 cbot
dict set trunk_at ENX [expr {$left + 1.0}]
set y [tracks cb1 {ENP1 ENP2 ENP3 ENX VIN VSS}]

# input NMOS by stage, and the injector's NMOS
# The input stages' NMOS are all 1 um a finger, so they share one ring.
set x [ring n cb2 [group $left $y {{cb2 0 {
    xenin xeni1n xenb1n  xrgin xrgen xrgn  xt0in xt0en xt0n  xt1in xt1en xt1n
    xt2in xt2en xt2n  xt3in xt3en xt3an xt3bn xt3n  xinj
}}}] 0 cb1]
dict set trunk_at SNS [expr {$x + $ring_gap / 2.0}]
set x [ring n cb2 [group [expr {$x + $ring_gap}] $y {{cb2 0 {xinjpb xinjpm}}}] 0 cb1]
dict set trunk_at PMIR [expr {$x + $ring_gap / 2.0}]
set x [row [expr {$x + $ring_gap}] $y cb2 {xinjoff xoffnc}]
row [expr {$x + $well_gap}] $y cb2 {xoffpm xoffp xoffpc}
set y [tracks cb2 {
    EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 {RGS T0S T1S T2S T3S} T3M SNS PMIR NCAS PCAS
    VSS ENB ENX {RGX T2X} {T0X T3X} T1X T3N RANGEI SHORT1 SHORT2 SHORT4 SHORT8
    ENI NBIAS PBIAS VIN
}]

# input PMOS by stage and the injector's pull-up, facing down
ring p cb2 [group $left $y {{cb2 1 {
    xenhy xeni1p xenb1p  xrgpu xrgoff xrgp  xt0pu xt0off xt0p  xt1pu xt1off xt1p
    xt2pu xt2off xt2p  xt3pu xt3off xt3ap xt3bp xt3p  xinjpu
} "" slide}}] 1 cb3

# The two PMOS rows' wells keep the 2 um of nwell.8 across this channel.
set y [expr {[tracks cb3 {VIN}] + 1.0}]

# PMOS mirror
ring p cb4 [group $left $y {{cb4 0 {dpmirror xp2a xp1 xp2b dpmirror}}}] 0 cb3
set y [tracks cb4 {PMIR NBIAS VIN VSS}]

# beta multiplier, under the EA's tail
# xn1, xnpb and xinjsns keep one finger each. At half the width they fall in
# another model bin, which moved the extracted unit current by 6 %.
# The pair units sit level with the top of xn1, because the ring's thick-oxide
# band alone is under the 0.6 um of hvi.1 wherever no device reaches it.
set lift [expr {[lindex [unit xn1] 1] - [lindex [unit xn2a] 1]}]
set step [expr {[lindex [unit xn2a] 5] + $group_gap}]
set beta [group $left [expr {$y + $lift}] {{c0 0 {dbeta xn2a xn2b xn2c xn2d}}}]
lappend beta {*}[group [expr {$left + 5 * $step}] $y {{c0 0 {xn1}}}]
set x [expr {$left + 5 * $step + [lindex [unit xn1] 5] + $group_gap}]
lappend beta {*}[group $x [expr {$y + $lift}] {{c0 0 {xn2e xn2f xn2g xn2h dbeta}}}]
set x [ring n c0 $beta 0 cb4]
row [expr {$x + $ring_gap}] $y c0 {xnpb xinjsns xpcsnk xoffn}
set y [tracks c0 {PMIR RS SNS PCAS ENB NBIAS VSS PBIAS VIN PBRDY PBPULL FB FOLDB TAIL VREF FOLDA}]

# ==============================================================================
# EA rows
# ==============================================================================

# input cross-quad and tail
set x [ring n c1 [group $left $y {
    {c0 1 {dquad xinp1 xinn1 dquad}}
    {c1 0 {dquad xinn2 xinp2 dquad}}
}] 0 c0]
dict set trunk_at TAIL [expr {$x + $ring_gap / 2.0}]
set x [row [expr {$x + $ring_gap}] $y c1 {xtail1 xtail0 xtailsw}]
dict set trunk_at RANGEI [expr {$x + 0.75}]

# bias source resistor, facing down to the beta multiplier
# Twelve segments of 20.06 um keep it no taller than the quad and extract as
# 237.99 um, which is 237.8 kOhm at tt.
set high $top
set x [resistor xrs [expr {$x + $ring_gap}] $y c0 1]
if {$top > $high} {
    error "xrs stands [expr {$top - $high}] um above the quad"
}

# PBIAS pull at start-up, beside xrs and facing down to the beta multiplier
set x [row [expr {$x + $ring_gap}] $y c0 {xpbpull xpbsnk xpboff} 1]
row [expr {$x + $well_gap}] $y c0 {xpbsw xpbsns} 1
set y [tracks c1 {VSS FOLDB FB TAIL FOLDA VREF NBIAS TAILS RANGEI VIN}]

# fold sources with the PBIAS diode and the NCAS source at their ends
set fold [ring p c2 [group $left $y {{c2 0 {
    dfold xpb xfolda1 xfoldb1 xfolda1 xfoldb1 xfolda0 xfoldb0
    xfoldb0 xfolda0 xfoldb1 xfolda1 xfoldb1 xfolda1 xncsrc dfold
}}}] 0 c1]
set y [tracks c2 {FOLDB FOLDA FOLDAS FOLDBS NCAS PBIAS VIN PCAS PCS}]

# PMOS cascodes with their PCAS diode facing down, and the fold switches at
# the far right
# At L = 0.5 a cascode's gate sits between contacts 0.4 um apart, too close for
# a stub, so both cascode groups turn their gate contacts to the far channel.
set x [ring p c3 [group $left $y {{c3 0 {dcascode xcasa xcasb xcasb xcasa dcascode} c2}}] 0 c2]
set x [row [expr {$x + $well_gap}] $y c2 {xpctop xpcbot} 1]
dict set trunk_at PCAS [expr {$x + 1.0}]
set switches {xfoldasw xfoldbsw xrinvp}
set x [expr {$fold - [lindex [size $switches] 0]}]
dict set trunk_at FOLDAS [expr {$x - 1.0}]
dict set trunk_at FOLDBS [expr {$x - 1.8}]
row $x $y c3 $switches
set y [tracks c3 {
    EAOUT FOLDAS FOLDA FOLDB VIN FOLDBS RANGEI RANGEB MIRIN MIRA MIRB TOPM ENB VSS TOPS EAOUT
}]

# NMOS cascodes, clamps and mirror facing down, and the NCAS diode facing up
# over the clamps, level with the mirror's top
# EAOUT has a track at each side of the channel between the two cascode rows,
# joined by its trunk, and the clamps on EAOUT sit nearest that trunk.
set x [row $left $y c3 {xclamp xtop1} 1]
set x [ring n c3 [group [expr {$x + $ring_gap}] $y {{c3 1 {dmirror xmca xmcb xmcb xmca dmirror} c4}}] 1 c4]
set clamps {xtop2 xtopsw}
set diode {xnctop xncbot xrinvn}
set width [tcl::mathfunc::max [lindex [size $clamps] 0] [lindex [size $diode] 0]]
set height [lindex [size $diode] 1]
set mirror [group [expr {$x + 2 * $ring_gap + $width}] $y {{c3 1 {dbase xmba xmbb xmbb xmba dbase}}}]
set far [ring n c3 $mirror 1 c4]
lassign [bounds $mirror] - - - high
row [expr {$x + $ring_gap}] $y c3 $clamps 1
row [expr {$x + $ring_gap}] [expr {$high + $group_margin + 0.085 - $height}] c4 $diode
dict set trunk_at NCAS   [expr {$x + $ring_gap / 2.0}]
dict set trunk_at RANGEB [expr {$far + 1.0}]
set y [tracks c4 {
    NCS NCAS VSS RANGEI RANGEB VREP EAOUT RMID
    {REPHS REPH3 REPH2 REPH1 RH1 RL1 RL2 RL3 RL4 RL5 REPL REPE REPD REPC REPB}
    VIN PBIAS
}]

# gain string and replicas, facing down, with EAOUT's end at the left
# PMOS keep 3 um from the rings beside them, so that the wells stay 2 um apart.
set x [resistor xrgain0a $left $y c4 1]
set x [resistor xrgain0b [expr {$x + $ring_gap}] $y c4 1]
set x [row [expr {$x + $ring_gap}] $y c4 {xrephsw xreph3 xreph2 xreph1} 1]
set x [row [expr {$x + $well_gap}] $y c4 {xrepsrc1 xrepsw} 1]
set x [expr {$x + $well_gap - $ring_gap}]
foreach name {xrgain1a xrgain1b xrgain1c xrgain1d xrgain1e xrgain1f} {
    set x [resistor $name [expr {$x + $ring_gap}] $y c4 1]
}
set x [row [expr {$x + $ring_gap}] $y c4 {xrepl xreplsw} 1]
row [expr {$x + $well_gap}] $y c4 {xrepsrc0s xrepsrc0e xrepsrc0d xrepsrc0c xrepsrc0b} 1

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
