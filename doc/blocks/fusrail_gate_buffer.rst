fusrail_gate_buffer
===================

1. Design
---------

The EA output drives an NMOS driver (W = 24 um, L = 0.5 um) that sinks current from a diode-connected PMOS. The diode has the pass device's finger width and length at 1/50 of its width, so the pass current is 50 times the driver current while the pass device is saturated. A PMOS on ENI, the VIN-level enable from the input stages, holds GATE at VIN while the regulator is disabled.

A wide NMOS in series with the driver's source caps the start-up current. The cap (W = 142 um, L = 1.2 um) is a 947:1 mirror of a stack of eight units of its own length (W = 1.2 um, L = 1.2 um), which runs in strong inversion at 0.5 uA. That current is half a unit copied from NBIAS by a 50 um² device at the NBIAS diode's length and folded by a PMOS pair at W/L = 0.25. A stack of units is used in place of one long diode so that the stack and the cap share a length and their ratio holds over the corners.

At full load the cap is in triode, well below its saturation voltage, so a change of the unit current barely moves the driver's source and the EA output. Its saturation current sets the start-up current only when the EA output sits at its rail. The cap's gate is charged from the bias, which the injector brings up without overshoot, so nothing in the start-up can lift the current above the cap's own value.

A 0.4 pF MIM capacitor holds the cap's gate to VSS. When the EA output reaches its rail, the driver's source steps by about 1.2 V, and the cap's gate-drain capacitance, large while the cap is in triode, lifted the gate by about 0.18 V, which the stack's half unit took about 1 us to pull back. After a short EN-low pulse under 10 mA that kick doubled the start-up current (failure note Start-up current doubled after a short EN-low pulse). The hold costs about 0.8 us of wake-up at ss_cold, because the gate charges from half a unit at the first enable.

2. Results
----------

The figures of this section were taken with the first cut's EA, while the EA was being redesigned. The regulator's present figures, on the extracted core, are in the README and in doc/crossings.rst.

The table gives the buffer's figures from the schematic. The start-up current and the ceiling margin come from the ceiling bench, the first at each corner's own input (`signoff sim signoff/fusrail.toml ceiling --corner tt,ss_cold,ff_hot --schematic --samples 0`) and the second as 3 sigma below the mean of 20 samples at 2.2 V (`signoff sim signoff/fusrail.toml ceiling --corner tt,ss_cold,ff_hot --schematic --samples 20 --at vdd=2.2`). The wake-up figures come from `signoff sim signoff/fusrail.toml wake reenable --corner tt,ss_cold,ff_hot --schematic`, in high range at 1 mA, and the in-rush is the worst of both ranges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Start-up current, VOUT at 0.9 V (mA)
     - 33.3
     - 26.6
     - 47.2
     - 20 to 60
   * - Ceiling margin, 2.2 V, 10 mA, 3 sigma low
     - 2.12
     - 1.84
     - 2.71
     - 1.5
   * - Charging current (mA)
     - 33.9
     - 27.1
     - 48.0
     - 19 net at ss
   * - In-rush peak (mA)
     - 38.6
     - 31.9
     - 52.2
     - 60
   * - Wake-up to 1 % (us)
     - 7.05
     - 8.65
     - 5.51
     - 20
   * - Output peak after EN is low for 0.2 or 2 us (V)
     - 1.7907
     - 1.7879
     - 1.7955
     - 1.827
   * - Cap gate current (uA)
     - 1
     -
     -
     - 0.2

The ceiling's sigma is 3.4 % at ss_cold, of which the unit current brings 2.2 % and the copy, fold and stack the rest. The start-up current stays between 29.0 and 39.6 mA at the seven crossing corners (`signoff sim benches/crossings.toml ceiling wake --corner ss_hot,ff_hot_low,ff_cold,ss_cold_rc_low,ff_hot_rc_high,tt_rc_high,tt_rc_low --schematic --samples 0`), and the in-rush there is at most 44.7 mA.

The bias and the buffer together now add 1.0, 1.2 and 0.7 mV of sigma to the output at 2.2 V and 10 mA at tt, ss_cold and ff_hot, out of 3.0, 3.3 and 2.8 mV. These are the difference in quadrature between `signoff sim signoff/fusrail.toml accuracy --corner tt,ss_cold,ff_hot --schematic --samples 20 --at vdd=2.2` as drawn and the same run with mult = 1e12 on every transistor of the two cells, which removes their mismatch alone. Every one of the 20 samples regulates at every corner, and the 3-sigma error is -1.19 % at ss_cold.

3. Budget misses
----------------

* The cap's gate takes 1 uA, half a unit in the copy and half in the stack, against the 0.2 uA of the plan. The quiescent rows still hold, at 19.57 uA in low range at tt.
* In low range the EA output, not the cap, limits the driver during wake-up, because the EA can source only its fold current into the gain resistor. The wake-up at no load is 16.4 us at ss_cold, inside the 20 us of the project's row.
