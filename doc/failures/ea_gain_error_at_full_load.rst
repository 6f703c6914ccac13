EA swing error at full load
===========================

1. Symptom
----------

The first cut's mean output error at 2.2 V and 10 mA was -0.74 % with no mismatch at tt, and the low range sat 14 to 18 mV below the high range at 1 mA, at 1.7832 V at ss_cold (`signoff sim signoff/fusrail.toml accuracy --corner tt --schematic --samples 0 --at vdd=2.2`, schematic).

2. Cause
--------

A single narrow replica unit runs at about twice its ratio, and the driver also sits on its current cap's drop, so the zero-current point lay near 3 mA instead of half load (`signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=1 --at iload=1e-3,2e-3,3e-3,5e-3`). The EA output then swung 632 mV from no load to 10 mA at a gain of 39 V/V, which gave -12 mV of the -13.3 mV error.

3. Fix
------

The high-range replica is three units in series, which puts its zero-current point near full load, and its string is two 76 kOhm units. The low-range replica's zero-current point sits near 1 mA. The mean error at 2.2 V and 10 mA is now -0.16 % at tt, -0.22 % at ss_cold and 0.00 % at ff_hot, and the low range at 1 mA lies between 1.7956 V and 1.8003 V at every corner and crossing.
