Spacing errors of the narrowed channels
=======================================

1. Symptom
----------

With the channels narrowed to 0.6 um under their first track and 1.2 um over their last, `signoff run signoff/fusrail_core.toml --only drc,lvs` found two faults in both decks. The wells of the input stages' PMOS and of the bias's PMOS mirror sat 1.14 um apart across the one-track channel between them (nwell.2a and Magic's nwell.8), and metal2 at one VSS landing of the beta multiplier's channel was 0.1 um from the next stub (m2.2).

2. Cause
--------

A channel of one track between two PMOS rows leaves less than the 2 um that two thick-oxide wells must keep. At the landings, a stub within a via of the one before it was joined only to the first stub of its cluster, so a third stub of the same net kept its own via 0.38 um from the second stub's end.

3. Fix
------

The row over that channel starts 1 um higher, and every stub that lands within a via of the one before it is joined to that one. Both decks find no violation, and LVS matches every device and the 18 ports (same command).
