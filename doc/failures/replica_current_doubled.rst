Replica current twice its ratio
===============================

1. Symptom
----------

The low-range replica source was a PMOS of W = 0.8 um and L = 2 um, one fifth of the PBIAS diode's ratio, for 0.2 uA. It carried 0.39 uA, so VREP sat near the gate voltage the driver needs at full load, and the output at no load in low range was 1.8206 V, 1.1 % high, at the typical corner.

2. Cause
--------

The narrow device runs at about twice the current of its W/L ratio to the 4 um reference.

3. Fix
------

The source is now five copies of the PBIAS diode in series, which carry 0.173 uA, and the high-range leg was widened to 9.4 um for 1.75 uA more. The output at no load in low range is 1.8089 V (`signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=0,1 --at iload=0`).
