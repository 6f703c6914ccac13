fusrail_gate_buffer
===================

1. Design
---------

The EA output drives an NMOS driver (W = 24 um, L = 0.5 um) that sinks current from a diode-connected PMOS. The diode has the pass device's finger width and length at 1/50 of its width, so the pass current is 50 times the driver current while the pass device is saturated.

A wide NMOS in series with the driver's source caps the start-up current. Its gate is a diode fed at 1 uA from NBIAS, so the cap follows the bias unit current. At full load it runs in triode and drops about 0.1 V. A PMOS on EN holds GATE at VIN while the regulator is disabled.

2. Results
----------

The figures below are from the schematic at the typical corner. The driver current comes from the ea_op bench, and the charging current is the supply current while VOUT rises from 20 to 80 % of its final value, from `signoff sim signoff/fusrail.toml wake --corner tt`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Budget
   * - Charging current, high range, 1 mA load (mA)
     - 41.4
     - 20 to 60
   * - Charging current, low range, no load (mA)
     - 22.0
     -
   * - Driver current at 10 mA and 2.5 V (uA)
     - 229
     - 200
   * - Cap bias current (uA)
     - 2
     - 0.2

In low range the EA output, not the cap, limits the driver during wake-up, because the EA can source only its fold current into the gain resistor.

3. Budget misses
----------------

* The cap's gate bias takes 2 uA against the 0.2 uA of the plan, because it is folded through a PMOS mirror at the unit current. The quiescent rows still hold.
* At 2.2 V and 10 mA the pass device has about 0.4 V across it and leaves saturation, so the effective mirror ratio falls to about 38 and the driver needs 261 uA, against 229 uA at 2.5 V (`signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at vdd=2.2,2.5 --at iload=1e-2 --at range=1`). In the mismatch samples whose unit current is 30 % low, the capped driver can no longer hold 10 mA at 2.2 V, which the accuracy row shows.
