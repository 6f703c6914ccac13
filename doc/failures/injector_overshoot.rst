In-rush from an overshooting start-up
=====================================

1. Symptom
----------

With the injector pulling the mirror node down through an NMOS of W/L = 0.42/4, the wake bench's in-rush was 109 mA at ff_hot against a charging current of 52 mA, and 66 mA at tt (`signoff sim signoff/fusrail.toml wake --corner tt,ss_cold,ff_hot --schematic`). The bias monitor in the bias_start bench peaked at 5.35 uA at ff_hot, 0.3 us after EN, against a final 1.38 uA.

2. Cause
--------

The pull took the mirror node far below its final level before NBIAS, which carries about 1400 um² of gates, had risen. The mirror then drove NBIAS to several times its final current, and the loop settled with a time constant of about 0.6 us. The cap's gate follows NBIAS through its half-unit copy within about 0.1 us, so the start-up current followed the overshoot.

3. Fix
------

NBIAS is now lifted by an NMOS follower whose gate is the sense node, so it cannot pass the level at which the sense turns the injector off, and the pulls on the mirror node and PBIAS are weak (W/L = 0.42/10). The unit current approaches its final value from below, and the in-rush is 52.2 mA at ff_hot and 38.6 mA at tt (same command, schematic).
