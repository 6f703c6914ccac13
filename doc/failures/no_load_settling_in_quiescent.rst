Slow no-load settling read as quiescent current
===============================================

1. Symptom
----------

With a low-range replica that never starves (0.29 uA into a 760 kOhm string), the quiescent bench read 20.37 uA in low range at tt, while the operating point gave 19.62 uA. VOUT was still rising from 1.8063 V at 10 us to 1.8120 V at 100 us after EN (`signoff sim signoff/fusrail.toml quiescent --corner tt --schematic --at range=0`, schematic).

2. Cause
--------

The EA gain with no load was only 33 dB, which put the no-load crossover near 4.4 kHz and the loop's time constant near 36 us. At the end of wake-up the output settles on the EA's static load line, and the excess pass current that charges the last 6 mV still flows in the bench's averaging window from 80 to 100 us.

3. Fix
------

The replica's source was cut to 0.21 uA and the string to 608 kOhm, so that with no load the string takes most of the replica's current and the EA gain rises to 40 dB. The no-load crossover moves to 9.8 kHz, the output is within 0.3 mV of its final value 40 us after EN, and the bench reads 19.60 uA.
