fusrail_power_good
==================

1. Design
---------

The comparator has two NMOS input pairs. Each pair has one device on VREF and one on a divider tap, PGRISE for the rising pair and PGFALL for the falling pair, and all four devices are W = 8 um, L = 8 um. While PG is low the rising pair's tail conducts, and while PG is high the falling pair's does, so PG rises when the output passes 97 % of its trimmed value and falls when it drops below 95 %. The tails are half a unit from NBIAS, and PG steers them with NMOS switches that sit between each pair's common source and its tail, about 0.3 V above VSS, where the whole input less that drives their gates. No switch is placed at a tap.

The switch drivers close a switch at once and open it slowly, because their pull-downs are starved to 0.05 uA from NBIAS. The pair that is being switched off therefore conducts until the other pair's common source has settled. The idle pair keeps a twentieth of its tail, so its common source stays within about 0.1 V of its working level and does not have to be pulled down from 0.4 V above it at the next edge.

Both pairs drain into two PMOS diodes (W = 4 um, L = 16 um), DREF on the reference side and DTAP on the tap side, so neither drain moves by more than a few tens of mV and the output's swing cannot reach the taps through the input devices' overlap capacitance. A copy of the DTAP current is compared with a copy of the DREF current, mirrored by an NMOS pair, at the decision node DEC. Equal floors of a twentieth of the tail in both diodes keep DTAP near its working level while the taps are low at wake-up. DEC drives a VIN inverter to PGB and a second one to PGI.

PG's output stage is a PMOS from VOUT (source and well on VOUT, W = 1 um, L = 1 um) and an NMOS to VSS, both gated by PGB, so PG swings from VSS to VOUT and is read by 1.8 V logic. It cannot rise while VOUT is down. The pull-up is narrow, because the 1 pF of PG's load is charged from the output's on-chip capacitance during the edge.

The comparator's VREF input goes through 200 kOhm of res_high_po to a 2 pF MIM capacitor. The charge that a pair's gates take at a PG edge is drawn from that capacitor and returned to the pin over about 0.4 us, so the reference that the EA sees, which is driven through 10 kOhm, barely moves.

The block's gates on the unit current hang on NBIASF, a copy of NBIAS behind 100 kOhm inside the block, so that the steps of its switches and tails at a PG edge do not kick the shared NBIAS (failure note Power-good edge kicks the bias monitor).

With EN low, ENB pulls DEC and PG to VSS and ENI pulls DTAP to VIN. NBIAS is then at VSS, so the block draws no current. After EN rises, DEC stays low until the bias is up and the tap side's current exceeds the reference side's, so PG neither floats nor glitches high while the bias starts, and PG stays low with VOUT at 0 V.

2. Ports
--------

The plan's port list has VOUT and ENI added, VOUT for the output stage and ENI for the reset of DTAP. The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - ENI, ENB
     - input
     - VIN-level enable and its complement, from the core's input stages
   * - NBIAS
     - input
     - unit-current gate for the tails, keep-alives, floors and driver pull-downs
   * - VREF
     - input
     - reference pin, through the block's own filter
   * - PGRISE, PGFALL
     - input
     - divider taps that equal VREF at 97 and 95 % of the trimmed output
   * - VOUT
     - supply
     - output stage's pull-up
   * - PG
     - output
     - power good, VSS to VOUT

3. Results
----------

The power_good bench drives an overload through a 1 Ohm board-side load that holds the output near a forced level, which falls at 2 mV/us from 1.80 to 1.58 V and rises again. The buffer then runs at its current limit, so the output passes both thresholds slowly at every corner. Each threshold is the output at PG's first edge in that direction, as a percentage of the output settled before the overload at the same code, in high range at 1 mA. The kick is the largest distance of the VREF pin from its level before each edge, over 1 us either side, and the output's is its largest distance from its own ramp there. The bench also wakes the regulator from EN at 1 mA, and holds EN low with the input steady and with the input ramped from 0 over 100 us.

The table gives the block's figures from the schematic, with the thresholds for codes 0000, 0111 and 1000 in that order and the other figures at their worst code. They come from `signoff sim signoff/fusrail.toml power_good --corner tt --schematic -j 2 --samples 0` and the same command with `--corner ss_cold,ff_hot`. The supply current is the rise of the low-range quiescent current at tt, 20.03 uA against 19.24 uA before the block was placed (`signoff sim signoff/fusrail.toml quiescent --corner tt --schematic -j 2`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Rising threshold (%)
     - 96.69, 96.52, 96.86
     - 96.74, 96.58, 96.91
     - 96.58, 96.42, 96.75
     - 96 to 98
   * - Falling threshold (%)
     - 94.72, 94.47, 94.98
     - 94.72, 94.47, 94.98
     - 94.67, 94.42, 94.93
     - 94 to 96
   * - Hysteresis, least (%)
     - 1.88
     - 1.93
     - 1.83
     - 1 or more
   * - PG edges through the overload
     - 2
     - 2
     - 2
     - 2
   * - VREF pin kick at a PG edge (mV)
     - 0.32
     - 0.46
     - 0.66
     - 1.3
   * - VOUT kick at a PG edge (mV)
     - 0.18
     - 0.16
     - 0.42
     - 2
   * - PG after VOUT is within 1 % at wake-up (us)
     - 0.29
     - 0.38
     - 0.27
     - 1
   * - Output at PG's rise at wake-up (% of final)
     - 100.33
     - 100.21
     - 100.42
     - 96 or more
   * - PG before VOUT passes 96 % at wake-up (mV)
     - 1.4
     - 1.1
     - 1.7
     - 100
   * - PG with EN low, input ramped from 0 (mV)
     - 0.64
     - 0.74
     - 0.41
     - 100
   * - Supply current (uA)
     - 0.79
     -
     -
     - 2

With EN low and the input steady, PG stays below 1e-15 V at all three corners.

Mismatch was run at tt, code 0000, with 20 samples (`signoff sim signoff/fusrail.toml power_good --corner tt --schematic -j 2 --samples 20`). The rising threshold spans 96.19 to 97.15 % (sigma 0.27 %) and the falling threshold 94.38 to 95.22 % (sigma 0.22 %), and every sample has exactly two edges and at least 1.57 % of hysteresis. Both thresholds move together with the EA's offset, because they are taken against the settled output. With the comparator's own mismatch removed (mult = 1e12 on its transistors in a scratch copy, same command with `--at pg_case=0`) the sigma is 0.13 % on the rising threshold and 0.12 % on the falling one, so the comparator brings the larger share. The worst sample's VREF kick is 1.09 mV, and 1.05 mV with the comparator's mismatch removed, so the samples' spread of the kick does not come from the comparator.

The swapped-tap fault of the planted faults was applied to a scratch copy and run at tt (`signoff sim signoff/fusrail.toml power_good --corner tt --schematic -j 2 --samples 0 --at pg_case=0 --at trim_code=0,7,8`). PG then rises at 94.97 to 95.40 %, falls at 96.36 to 96.69 % and chatters between with 118 to 136 edges, so the pg_rise, pg_fall, pg_hysteresis and pg_edges rows all fail.

4. Margins and open points
--------------------------

* The output settles about 0.4 % above its trimmed value at 1 mA, because of the EA's gain error, and code 0111 lowers both thresholds by another 0.17 %. The least margin is therefore at ff_hot and code 0111, 0.42 % on both thresholds, and 0.19 % in the worst mismatch sample at tt.
* The thresholds are taken on a ramp of 2 mV/us, which is 0.6 mV of output in PG's delay of about 0.3 us. A faster overload makes PG later in both directions, which widens the hysteresis.
* The block is schematic only, with estimated wire loads in the top level. The figures above were taken on the schematic core before the bias filter and the divider's present set point. In `signoff run signoff/fusrail.toml`, on the extracted core with both in place and the overload at 2 mV/us, the thresholds are 96.48 to 96.99 % rising and 94.38 to 94.94 % falling over the three codes and corners, the hysteresis is at least 1.93 %, the VREF kick at most 0.46 mV, and PG rises at most 0.37 us after the output is within 1 % (ss_cold). With 20 mismatch samples at tt the thresholds span 96.31 to 97.30 % and 94.25 to 95.16 %. The power-good bench also runs at the seven crossings without mismatch and meets every row there (doc/crossings.rst). The bias_start row reads 1.14 us at worst (ff_hot) and 1.71 us at ss, 85 C and 2.2 V in the crossing record.
