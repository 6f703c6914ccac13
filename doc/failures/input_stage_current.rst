Input stages over their current budget, EN without hysteresis
==============================================================

1. Symptom
----------

In the first cut of the input stages the six stages drew 1240 nA at tt with every pin high, against the 1 uA that the plan gives them, and 181 nA of it was the EN stage. EN switched at 0.855 V rising and 0.841 V falling, 14 mV apart, so a slow EN edge crossed its level with almost no margin against noise on the pin or the supply (the inputs_block bench at tt on the schematic of the first cut).

2. Cause
--------

The RANGE and TRIM pull-ups copied PBIAS at W = 0.42 um, L = 2.1 um, a tenth of the PBIAS diode's W/L. The narrow device carries about twice its ratio, so each stage drew about 210 nA instead of 100 nA. The EN stage had one fixed pull-up and no feedback from its output.

3. Fix
------

The RANGE and TRIM pull-ups are at L = 6 um, about 65 nA each at tt, and their inputs at L = 3 um keep the level near the middle of 0.5 to 1.2 V. The EN stage has a second pull-up, eight times the hold one, gated by ENI, which is on only while the regulator is disabled. The stages now draw 514 nA at tt and 757 nA at worst at ff, 0 C and 3.0 V, and EN's hysteresis is 148 to 198 mV over the corners and crossings (`signoff sim signoff/fusrail.toml inputs_block --corner tt --schematic -j 2`, and the runs that doc/blocks/fusrail_inputs.rst names).
