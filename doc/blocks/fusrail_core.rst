fusrail_core
============

1. Layout
---------

The core holds the bias and the error amplifier, and is the only drawn part of the regulator. layout/fusrail_core.tcl draws it in Magic from the kit's device generators, and `make layout` writes build/gds/fusrail_core.gds. The cell is 137.9 um by 185.7 um, 25613 um², with every port labelled on metal4 in the top cell.

Devices stand in rows, each row over a routing channel of metal3 tracks, and every pin reaches its track on metal2. Nets that leave a channel run on metal4 trunks. The EA rows are at the bottom and the bias rows above them. The matched devices are drawn as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - Input pair xinp1, xinp2, xinn1, xinn2
     - common-centroid cross-quad in two lines, with a dummy at both ends of each line
   * - Fold sources xfolda0, xfolda1, xfoldb0, xfoldb1
     - interdigitated in one ring with dummies at both ends, the low-range legs in the middle
   * - PMOS cascodes, NMOS cascodes and NMOS mirror
     - each pair interdigitated ABBA with dummies, the NMOS cascodes facing the PMOS ones so that the EAOUT drains meet on one stub each
   * - Gain string xrgain0a to xrgain1f
     - eight identical snake units side by side
   * - Beta multiplier xn1, xn2a to xn2h
     - one ring in one row: dummy, four pair units, the NBIAS diode, four pair units, dummy
   * - Bias PMOS mirror xp1, xp2a, xp2b
     - one row: dummy, xp2a, xp1, xp2b, dummy
   * - Source resistor xrs
     - one generator instance of 52 segments

Each thick-oxide device sits in a guard ring, its own or one shared by a group, as the kit's rules for 5 V devices ask. Grouped units take no ring of their own, and NMOS of one width share a ring, because a ring's thick-oxide band alone is narrower than hvi.1 allows where no device reaches it.

2. Checks
---------

`signoff run signoff/fusrail_core.toml` checks the layout in the kit's KLayout deck and Magic's full rules, compares it by LVS with cells/fusrail_core.spice and its two children, extracts it with capacitance only, and runs one row on the extracted core alone. The table gives its results.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - match, every device and the 8 ports
   * - EA first pole into the driver gate (project row ea_pole, at least 0.8 MHz)
     - 0.94 MHz at worst, low range at ss_cold, extracted (`signoff sim signoff/fusrail_core.toml core_ac --corner tt,ss_cold,ff_hot`)
   * - Planted fault crossquad_diagonal, the INP diagonal of the cross-quad on the FB gate
     - caught by LVS

The core_ac bench drives FB through the divider's own 80 kOhm at the level of VREF and loads EAOUT with the driver of the gate buffer and its wire estimate. It prints the EA's gain and first pole, and withholds both unless the bias runs.

3. Parasitics
-------------

The table gives the wiring capacitance of the nets that the loop is sensitive to, summed over every capacitor on the net in build/extracted/fusrail_core.spice from `make pex`. The EA was designed to tolerate 51 fF on EAOUT, 11 fF from EAOUT to FOLDB and 54 fF on each replica node.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - EAOUT
     - 30.6
   * - EAOUT to FOLDB
     - 6.4
   * - RMID, the high-range replica
     - 12.5
   * - VREP, the low-range replica
     - 10.1
   * - NBIAS
     - 133.2
   * - PBIAS
     - 234.4

The regulator's rows in `signoff run signoff/fusrail.toml` simulate this extracted netlist in place of the core's schematic. The connections from the core to the gate buffer, pass device and divider are not drawn, so cells/fusrail.spice keeps estimated wire loads on EAOUT, NBIAS and FB outside the core.
