Idle replica node hung on the EA output
=======================================

1. Symptom
----------

A version with a separate gain string per range (608 kOhm to a low-range replica, 228 kOhm to a high-range replica, each switched at its foot) met the accuracy target but, with the extracted wiring added to the schematic, gave 51.6 degrees of phase margin in low range with no load and 52.7 to 53.0 degrees in high range at 1 mA over tt, ss_cold and ff_hot, where the first cut had 84 degrees (`signoff sim signoff/fusrail.toml stability --corner tt --schematic --at range=1`, schematic).

2. Cause
--------

The idle range's string stays on OUT, and its replica node, with no foot and no source, floats behind it, so the string and the node's 54 fF of wiring load OUT below a few MHz. The longer strings also raised the output resistance, which lowers the EA pole and raises the crossover.

3. Fix
------

One string of eight 76 kOhm units runs from OUT to VREP. The high-range replica sits on its tap RMID after two units, where its own 1/gm holds the idle part of the string, and the low-range replica sits on VREP. RANGE switches only the replicas' feet and sources. A first tapped string of 152 and 456 kOhm, with the same replicas, already raised both 1 mA figures to 63 degrees at tt. High range now keeps at least 66.3 degrees at every corner and crossing with the wiring added.
