Power-good edge dips the bias
=============================

1. Symptom
----------

With the comparator in place, the bias_start row read 7.23 us at tt with EN tied to the ramping input, against 2 us and 0.21 us before (`signoff sim signoff/fusrail.toml bias_start --corner tt --schematic -j 2`, schematic). The row takes the last entry of the bias monitor into 90 % of its final current. In the overload runs NBIAS dipped by about 6 mV at each PG edge, about 16 % of the monitor's current in weak inversion, and with EN tied to the input PG rises after the bias is up.

2. Cause
--------

The tail switches sat on the tail devices' sources. A source that had floated up while its switch was open was pulled to VSS at each PG edge, and the step reached NBIAS through the tail device's gate, which dipped NBIAS by about 6 mV and every current copied from it.

3. Fix
------

The switches now sit on the tail devices' drains, between the tail and the pair's common source, so the tail devices' sources stay on VSS. The bias_start row reads 0.62 us at tt, and the worst VOUT kick at a PG edge over the three codes at tt falls from 0.32 to 0.18 mV.
