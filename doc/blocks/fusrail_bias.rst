fusrail_bias
============

1. Design
---------

The unit current comes from a beta multiplier. An NMOS diode (W = 2 um, L = 2 um) and four equal devices in parallel over a 70 kOhm res_high_po source resistor form the 1:4 pair, and a PMOS mirror at L = 2 um closes the loop. NBIAS and PBIAS are the diode nodes of the two mirrors, so every current source of the EA and buffer is a scaled copy of one of these devices.

NCAS and PCAS are generated at 0.5 uA each. A diode at the cascode devices' current density sits on a long device (L = 8 um) whose gate is tied to the same node, and that device runs in triode and sets the margin of the cascoded current sources.

2. Start-up
-----------

Two circuits take the multiplier out of its zero-current state.

* The kick is a one-shot. EN charges a 1 pF MIM capacitor through about 430 kOhm, and while that node is below the threshold of its inverter a weak NMOS pair (about 15 uA) pulls PBIAS down. When EN falls, a strong NMOS clears the delay node at once, so a short low pulse arms the kick again.
* The injector is level sensitive. A copy of the unit device at twice its width sinks current from a long PMOS pull-up that is on while EN is high. While the bias is dead the sense node rises and an NMOS pulls PBIAS down. Once the unit current exceeds about half its final value the sink wins, and the injector is off.

With EN low, ENB pulls NBIAS and NCAS to VSS and EN pulls PBIAS and PCAS to VIN.

3. Results
----------

The figures below are from the schematic. The first four rows come from `signoff sim signoff/fusrail.toml bias_block --corner CORNER`, with the gate loads of the EA and buffer on every output, and the start time from the bias_start row of `signoff run signoff/fusrail.toml`, in the whole regulator.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Unit current (uA)
     - 1.009
     - 0.755
     - 1.542
     - 1
   * - Supply current (uA)
     - 3.80
     - 2.74
     - 5.91
     - 4 at tt
   * - NCAS margin (V)
     - 0.216
     - 0.175
     - 0.295
     -
   * - PCAS margin (V)
     - 0.230
     - 0.183
     - 0.324
     -
   * - Start after a 10 ns EN edge (us)
     - 0.126
     - 0.190
     - 0.089
     - 0.5

The unit current moves by -25 % and +53 % over the corners, because the resistor and the weak-inversion pair move in the same direction at each. The regulator's benches require at least half of the typical unit current, which the slow corner still meets. The supply current meets its 4 uA budget at tt only, and the quiescent rows are stated at tt.
