Power-good glitch at the tail hand-over
=======================================

1. Symptom
----------

In the first cut of the comparator, PG rose, fell back and rose again within 0.15 us at wake-up (`signoff sim signoff/fusrail.toml power_good --corner tt --schematic -j 2 --at pg_case=0`, schematic, at 8.24 us). The falling pair's tail node stood at 0.55 V when its switch closed, and DTAP climbed from 1.15 to 1.48 V before that pair conducted.

2. Cause
--------

PG switched both tails at once. The pair switched off stopped at once, while the pair switched on first had to pull its common source down from where it had floated while idle, about 0.25 V above its working level. For tens of ns neither pair conducted, the mirror kept lifting DTAP, and the decision went back.

3. Fix
------

Each switch driver now closes its switch at once and opens it slowly, through a pull-down starved to 0.05 uA from NBIAS, so the old pair conducts for about 0.2 us after the edge. Both pairs vote the same way while they overlap, because the new pair's tap is 25 mV past VREF. The wake-up run above then gives one PG edge.
