fusrail_ea
==========

1. Design
---------

The error amplifier is an NMOS-input folded cascode. The input pair (INP on VREF, INN on FB) is 200 um² a side in two devices each, for about 0.6 mV of threshold sigma a device, and runs in weak inversion so that the tail node keeps its headroom at the slow corner. The pair folds into PMOS cascodes and a wide-swing NMOS cascode mirror. RANGE adds a second leg to the tail and to each fold source through series switches.

The output resistance is set by a res_high_po gain resistor of about 72 kOhm in high range and 110 kOhm in low range (estimated by hand from the kit's 325 Ohm a square), where RANGE shorts part of it. It returns to VREP, a diode-connected replica of the driver at 1/50 of its width. The replica is fed at the driver's current density at half of the range's full load, so with zero input the EA output sits where the driver needs to be at half load. The replica's own 1/gm adds to the resistor, by about 18 kOhm in high range and 200 kOhm in low range at their half-load currents, estimated as n·kT/q over the current. The replica also carries the resistor's current, so its 1/gm, and with it the EA gain, falls as the load rises.

ENB clamps OUT to VSS while the regulator is disabled.

2. Operating point
------------------

The table gives the currents at the typical corner with no load, from the schematic, run with `signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=0,1 --at iload=0,1e-3,1e-2`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Low range
     - High range
     - Plan
   * - Tail current (uA)
     - 3.03
     - 27.4
     - 3 and 30
   * - Fold source, each side (uA)
     - 4.48
     - 35.6
     - more than the tail
   * - Replica current (uA)
     - 0.173
     - 1.92
     - 0.2 and 2
   * - EA output at no load, 1 mA, 10 mA (V)
     - 0.505, 0.816, 1.080
     - 0.505, 0.816, 1.088
     -
   * - VREP at no load (V)
     - 0.525
     - 0.654
     -

Each fold source is sized to supply more than the whole tail, so that a fold node cannot collapse while the pair is steered hard during wake-up. The fold devices run at only 0.23 V of Vsd, set by the PCAS margin, and give about a quarter less current than their ratio to the PBIAS diode, so they are drawn at 6 uA and 54 uA nominal. The tail's added leg is likewise 10 % short of its 27 uA ratio.

3. Gain
-------

The EA's low-frequency gain is read from the stability bench's voltage injection, as EAOUT over the EA input, in `signoff sim signoff/fusrail.toml stability --corner tt` (schematic, 20 mOhm of ESR).

.. list-table::
   :header-rows: 1

   * - Load
     - Low range (dB)
     - High range (dB)
   * - No load
     - 50.2
     - 49.3
   * - 0.1 mA
     - 28.0
     - 35.1
   * - 1 mA
     - 17.9
     - 31.3
   * - 10 mA
     -
     - 29.4

4. Budget misses
----------------

* The gain at full load is 17.9 dB in low range and 29.4 dB in high range, against the 22 dB and 32 dB of the plan, because the replica's 1/gm falls with the current the gain resistor brings it.
* The EA draws 72 uA in high range against the 52 uA of the plan, because of the larger fold sources. The quiescent rows still hold at the typical corner.
* Between no load and 1 mA in low range the EA output moves 0.31 V, and the output error at 1 mA is -0.67 % at the typical corner. The swing term is larger than budgeted because the replica is not stiff in low range.
