Low-range replica starved at no load
====================================

1. Symptom
----------

With no load in low range the first cut kept 53.1 degrees of phase margin at tt on the schematic and 42.0 degrees on the extracted core, against 45. With the extracted wiring added to the schematic (51 fF from EAOUT to VSS, 11 fF from EAOUT to FOLDB, 54 fF on VREP, 25 fF on RMID) it gave 44.7 degrees at tt and 40.5 degrees at ff, 0 C and 3.0 V, and 20 mismatch samples at tt ranged from 33.8 to 75.7 degrees without the wiring (`signoff sim signoff/fusrail.toml stability --corner tt --schematic --at range=0 --at iload=0`, schematic).

2. Cause
--------

With no load the EA output sits about 20 mV below VREP, and the 110 kOhm gain resistor then draws the whole 0.17 uA of the replica's source. The replica cuts off, OUT is left at about 7 MOhm, and the EA gain reaches 50 dB. The EA pole falls to 72 kHz, next to the 26 kHz crossover and the gate pole, and the wiring moves it to 44 kHz. How far the replica cuts off depends on a difference of two small currents, so the margin also moved widely with mismatch.

3. Fix
------

The low-range replica is one device of 0.5/0.55 um fed with 0.21 uA, at the end of a 608 kOhm string. With no load the string takes most of that current but not all of it, so the EA gain rises only to 40 dB. With the wiring added the low range keeps 79.9 degrees with no load and 64.4 degrees at 1 mA at tt, at least 62.3 degrees at every corner and crossing, and at least 55.7 degrees over 20 mismatch samples at ff, 0 C and 3.0 V (`signoff sim benches/crossings.toml stability --corner ff_cold --schematic --samples 20 --at range=0 --at iload=0,1e-3 --at esr=0.02`, schematic).
