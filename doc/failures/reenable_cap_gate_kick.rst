Start-up current doubled after a short EN-low pulse
===================================================

1. Symptom
----------

After EN is low for 0.2 or 2 us under a 10 mA load, the input current peaked at 64.8 mA at ff_hot on the extracted core and 80.6 mA at ff, 0 C and 3.0 V, against 70 mA for the start-up current of 60 mA at most plus the load. On the schematic core the ff, 0 C, 3.0 V crossing gave 75.2 mA (`signoff sim benches/crossings.toml reenable --corner ff_cold --schematic`), while the start-up current with the EA at its rail was 33 mA there (`ceiling`).

2. Cause
--------

The waveforms of the crossing run show the cap gate (CAPG) at 1.05 V before re-enable. When the EA output reaches its rail, the driver's source (CAPD) steps from 0 to 1.2 V, and the cap's gate-drain capacitance, large while the cap is in triode, lifts CAPG to 1.23 V. The stack that sets CAPG carries half a unit, so it takes about 1 us to pull the node back, and the pass device meanwhile runs at twice its start-up current. A first wake-up is milder, because CAPG is still charging when the driver turns on.

3. Fix
------

A 0.4 pF MIM capacitor (14 um square) holds CAPG to VSS. A hand sweep of 0.2, 0.4, 0.6, 0.8 and 1.8 pF on the crossing deck gave peaks of 57, 46, 39, 35 and 26 mA. 0.4 pF was taken, because the larger values slow the cap gate's first charge at wake-up. With it the schematic core gives a worst re-enable peak of 54.6 mA (ff, 0 C, 3.0 V, 0.2 us pulse) over tt, ss_cold, ff_hot and the ss, 85 C and ff, 0 C crossings, and wake-up at ss_cold moves from 8.7 to 9.5 us (`signoff sim benches/crossings.toml reenable wake --corner tt,ss_cold,ff_hot,ff_cold,ss_hot --schematic`).
