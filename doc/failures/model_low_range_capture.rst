Model slow to capture in the low range
======================================

1. Symptom
----------

In the low range the model woke 7 to 11 % later than the transistors: 7.74 against 7.19 us at tt and 6.20 against 5.57 us at ff, 85 C (`make model CORNER=tt TEMP=27 RANGE=lo`, extracted core). The high range agreed within 1.3 %.

2. Cause
--------

The loop transconductance was a constant fitted at the range's full load. At 1 mA it is about a seventh of the high range's, so the model left its start-up current about 0.18 V below the target and took 1.1 us to settle. The transistors capture in 0.34 us, because the driver and the 1:50 mirror carry the start-up current at that moment and their transconductance grows with it.

3. Fix
------

The loop transconductance grows as the square root of the pass current above the fit's load, G = G_LOOP (max(I_PASS, I_FIT) / I_FIT)^0.5. Both ranges now agree within 1.1 % at tt, ss_cold and ff_hot. The load regulation also follows a fitted power of the load in place of a straight line, which brought the model's output at 1 mA from 1.8109 to 1.8066 V at tt, the transistors' level.
