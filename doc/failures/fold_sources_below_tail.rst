Fold sources below the tail current
===================================

1. Symptom
----------

In the first cut each fold source was drawn at 4 uA, with 36 uA more in high range, against a tail of 3 uA and 30 uA. An operating point at the typical corner with no load gave 2.97 uA per fold side against a 3.01 uA tail in low range, and 25.4 uA against 27.4 uA in high range. A fold node could therefore still collapse when the pair steers the whole tail to one side at wake-up.

2. Cause
--------

The fold devices run at 0.23 V of Vsd, set by the PCAS margin, while the PBIAS diode they copy runs at 1.14 V. At L = 2 um the difference costs about a quarter of the current. The tail's added leg loses about 10 % in the same way.

3. Fix
------

The fold sources were redrawn at 6 uA and 54 uA nominal. The same operating point now gives 4.48 uA against 3.03 uA and 35.6 uA against 27.4 uA (`signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=0,1 --at iload=0`). The quiescent current rose to 20.1 uA and 84.1 uA, inside both limits.
