Pass device outside the model bins
==================================

1. Symptom
----------

A single pass device instance of 4000 um found no model bin in the kit's g5v0d10v5 PMOS, and the deck stopped with a model selection error.

2. Cause
--------

The kit bins the 5 V devices by total width, and its bins stop at 1010 um.

3. Fix
------

The pass device is five instances of 800 um in 80 fingers each, so each instance lies inside a bin. The mirror diode of 80 um is unaffected.
