fusrail_core
============

1. Layout
---------

The core holds the input stages, the bias and the error amplifier, and is the only drawn part of the regulator. layout/fusrail_core.tcl draws it in Magic from the kit's device generators, and `make layout` writes build/gds/fusrail_core.gds. The cell is about 146 um by 204 um, 29729 um² as `signoff run signoff/fusrail_core.toml` reports it, with every port of cells/fusrail_core.spice labelled on metal4 in the top cell. It grew from 25142 um² when the low-range fold sources and the EA's NMOS mirror were drawn at four times their area for the low range's accuracy, and by 350 um² for the tracks of the bias's PBIAS pull, and it stands open in signoff/pending against the 25.6k um² aimed for.

Devices stand in rows, and each row faces a routing channel of metal3 tracks, which every pin reaches on metal2. Nets that leave a channel run on metal4 trunks. The ports' trunks stand at the west edge, which faces the gate buffer and the divider, so EAOUT, NBIAS, ENI, ENB and the SHORT lines leave the core there. PBIAS, FOLDA and FOLDB run on west trunks too, and the other nets that span channels have trunks of their own over the rows, beside their devices. From the bottom, the rows hold the EN stage's hold pull-up, the input stages' NMOS with the injector's NMOS and the bias's off switches, the input stages' PMOS with the injector's pull-up, the bias's PMOS mirror, the beta multiplier, the cross-quad with the tail, the source resistor and the PBIAS pull, the fold sources, the PMOS cascodes, the NMOS cascodes with the clamps and the mirror, and the gain string with its replicas.

The matched devices and the reference diodes are drawn as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - Input pair xinp1, xinp2, xinn1, xinn2
     - common-centroid cross-quad in two lines, with a dummy at both ends of each line
   * - Fold sources xfolda0, xfolda1, xfoldb0, xfoldb1
     - interdigitated in one ring with dummies at both ends, the low-range legs (52/4 um, two units of two fingers each) in the middle, with the PBIAS diode xpb and the NCAS source xncsrc inside the dummies
   * - PMOS cascodes xcasa, xcasb
     - ABBA with dummies, with the PCAS diode xpctop, xpcbot beside their ring
   * - NMOS cascodes xmca, xmcb, and mirror xmba, xmbb
     - each pair ABBA with dummies, the mirror in units of four fingers of 12.5/4 um, with the NCAS diode xnctop, xncbot between them
   * - Gain string xrgain0a to xrgain1f
     - eight identical snake units, xrgain0a's EAOUT end at the west
   * - Beta multiplier xn1, xn2a to xn2h
     - one ring: dummy, four pair units, the NBIAS diode, four pair units, dummy, under the EA's tail, with the NBIAS copies xnpb, xinjsns and xpcsnk beside it
   * - Bias PMOS mirror xp1, xp2a, xp2b
     - one ring: dummy, xp2a, xp1, xp2b, dummy
   * - Source resistor xrs
     - one generator instance of 12 segments of 20.06 um beside the tail, which extracts as 237.99 um, 237.8 kOhm at tt
   * - PBIAS pull xpbpull, xpbsnk, xpboff, xpbsw, xpbsns
     - single devices in their own rings beside the source resistor, facing down onto the beta multiplier's channel
   * - Input stages
     - NMOS in one ring and PMOS in one ring, each in the order of the stages, the EN stage's four long pull-ups in a third

Each thick-oxide device sits in a guard ring, its own or one shared by a group, as the kit's rules for 5 V devices ask. Every ring is strapped on metal1 with contacts along all its sides. A shared ring is tied to its rail at all four corners, through the channels above and below it, and a device's own ring at its two corners on its channel's side. NMOS of one width share a ring, because a ring's thick-oxide band alone is narrower than hvi.1 allows where no device reaches it.

PBIAS runs only beside VIN, VSS, NBIAS, NCAS and PCAS, in every channel and among the trunks, and the script stops with an error if a change puts another net beside it. The cascodes take contact metal1 only where their stubs land. EAOUT has a track at each side of the channel between the two cascode rows, joined by the innermost west trunk, which also carries the gain string's end.

2. Checks
---------

`signoff run signoff/fusrail_core.toml` checks the layout in the kit's KLayout deck and Magic's full rules, compares it by LVS with cells/fusrail_core.spice and its three children, extracts it with capacitance only, and runs one row on the extracted core alone. The table gives its results.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - match, 129 devices and the 18 ports
   * - EA first pole into the driver gate (project row ea_pole, at least 0.8 MHz)
     - 0.926 MHz at worst, low range at ss_cold, extracted
   * - Planted fault crossquad_diagonal, the INP diagonal of the cross-quad on the FB gate
     - caught by LVS

The core_ac bench drives FB through the divider's own 80 kOhm at the level of VREF and loads EAOUT with the driver of the gate buffer and its wire estimate. It prints the EA's gain and first pole, and withholds both unless the bias runs. The pole of the extracted core is given in the table below, in MHz, from the same run.

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - ss_cold
     - ff_hot
   * - Low
     - 1.034
     - 0.926
     - 1.121
   * - High
     - 2.431
     - 2.372
     - 2.482

On the schematic core the low-range pole at ss_cold is 1.078 MHz (`signoff sim signoff/fusrail_core.toml core_ac --schematic`), so the layout costs it 14 %.

The planted fault injector_enable moves the injector pull-up's gate to ENI in the bias netlist and in this script alike. On a patched copy, built with `make layout`, `signoff sim signoff/fusrail.toml bias_start --corner tt -j 2` gives no value in any of its six cases, because the regulator is not alive afterwards, so the bias_start row fails.

3. Parasitics
-------------

The table gives the wiring capacitance of the nets that the loop is sensitive to, summed over every capacitor on the net in build/extracted/fusrail_core.spice from `make pex`. The EA was designed to tolerate 51 fF on EAOUT, 11 fF from EAOUT to FOLDB and 54 fF on each replica node.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - EAOUT
     - 19.5
   * - EAOUT to FOLDB
     - 3.4
   * - RMID, the high-range replica
     - 14.6
   * - VREP, the low-range replica
     - 11.5
   * - NBIAS
     - 179.1
   * - PBIAS
     - 312.5
   * - PBIAS to FOLDA and to FOLDB
     - 25.0 and 25.9

EAOUT misses the 15 fF that the review of the extracted core asks for. About 5.6 fF of it lies inside the cascodes' drain strips and about 2.2 fF on the trunk that rises from the cascodes to the gain string's end, as the failure note EAOUT wiring of the redrawn core records. It stands open in signoff/pending.

The regulator's rows in `signoff run signoff/fusrail.toml` simulate this extracted netlist in place of the core's schematic. The connections from the core to the gate buffer, pass device and divider are not drawn, so cells/fusrail.spice keeps estimated wire loads on EAOUT, NBIAS, FB, ENI, ENB and the SHORT lines outside the core.

4. The regulator on the extracted core
--------------------------------------

`signoff run signoff/fusrail.toml` simulates the regulator with this extracted core and the schematic buffer, pass device and divider at every corner. The table below gives its rows at tt, all met.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at tt
     - Limit
   * - regulate_typ and regulate, 1 mA, both ranges
     - 1.7906 to 1.8000 V
     - 1.773 to 1.827 V
   * - wake_up
     - 7.54 us
     - 20 us
   * - wake_no_load, both ranges
     - 7.69 us
     - 20 us
   * - wake_after_gap, both ranges, no load and full load, 0.3 and 2 ms
     - 3.17 us
     - 20 us
   * - inrush_peak, both ranges
     - 36.76 mA
     - 60 mA
   * - phase_margin_low
     - 69.11 deg
     - 45 deg
   * - phase_margin_high
     - 65.81 deg
     - 45 deg
   * - gain_margin_high
     - 23.68 dB
     - 10 dB
   * - bias_start, six cases
     - 0.629 us
     - 2 us
   * - iq_low
     - 20.31 uA
     - 25 uA
   * - iq_high
     - 83.28 uA
     - 120 uA
   * - disabled_current, 85 C
     - 0.0015 uA
     - 1 uA
