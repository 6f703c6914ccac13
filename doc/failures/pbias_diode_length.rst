PBIAS diode drawn long
======================

1. Symptom
----------

With the PBIAS diode drawn at W = 16 um, L = 8 um for matching, the EA's fold sources carried 6.68 uA each in low range at tt instead of 4.48 uA, the low-range replica 0.248 uA instead of 0.173 uA, and the regulator's input current at no load rose from 19.9 to 24.6 uA (`signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=0,1`).

2. Cause
--------

The fold and replica sources copy PBIAS at L = 2 um. At the same W/L, the 5 V PMOS at L = 8 um needs more gate voltage than at L = 2 um, so every copy runs about half again above its ratio.

3. Fix
------

The PBIAS diode keeps W = 4 um, L = 2 um and has a branch of its own, fed by a copy of NBIAS at W = 9.6 um, L = 10 um. The fold sources are back at 4.45 uA in low range at tt (same command), and the multiplier's mirror is a separate node.
