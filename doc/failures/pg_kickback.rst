Power-good kickback into VREF and the taps
==========================================

1. Symptom
----------

With a PMOS mirror as the first stage's load and the tails cut off fully, the VREF pin moved by 5.2 mV at a PG edge at tt, against 1.3 mV (`signoff sim signoff/fusrail.toml power_good --corner tt --schematic -j 2 --at pg_case=0`, schematic). With a filter on the comparator's VREF input and a keep-alive in the idle pair it still moved by 1.9 mV, and PG fell, rose and fell again within 0.25 us on the overload's way down, so the bench read a hysteresis of -0.02 %. The taps and FB moved by 8 to 12 mV at each edge.

2. Cause
--------

Three couplings added up. The tap side's drain swung by more than 1 V at each decision and reached the taps through the input devices' overlap capacitance, in the direction that opposes the edge. The idle pair's common source floated up to 0.4 V above its working level and was pulled back within about 50 ns when its tail switched on. Both steps reached VREF through the VREF devices' gates, and the pin is driven through 10 kOhm.

3. Fix
------

Both loads are now diodes, and the decision is taken at DEC by comparing copies of their currents, so no drain of an input device swings. The idle pair keeps a twentieth of its tail, which holds its common source within about 0.1 V. The comparator's VREF input goes through 200 kOhm to 2 pF of MIM. The same run now gives one edge each way, 1.97 % of hysteresis and 0.32 mV at the VREF pin.
