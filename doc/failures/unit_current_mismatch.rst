Unit current spread from the bias mirror
========================================

1. Symptom
----------

An earlier edit of the bias and buffer, a 1:8 pair of 4 um² units and a cap biased through a degenerated copy of NBIAS, gave a ceiling margin of 1.26 at ss_cold, 3 sigma below the mean of 20 samples at 2.2 V, against 1.5 (`signoff sim signoff/fusrail.toml ceiling --corner ss_cold --schematic --samples 20 --at vdd=2.2`). Its unit current had a sigma of 15 % at tt (`signoff sim signoff/fusrail.toml bias_block --corner tt --schematic --samples 20`). With the NMOS side redrawn at 64 um² a device and the PMOS mirror at W = 16 um, L = 8 um, the sigma was still 4.3 % at tt and 4.9 % at ss_cold.

2. Cause
--------

Rerunning the samples with mult = 1e12 on one group at a time, which removes that group's mismatch alone, left 2.4 % with the PMOS mirror removed and 3.4 % with the NMOS side removed. The mirror therefore gave about 3.6 % and the NMOS side, with the bench's copy of the NBIAS diode, about 2.6 %. At the W/L of 2 that the EA's sources need, the mirror runs in moderate inversion, and its ratio error reaches the unit current both directly and through the pair's voltage.

3. Fix
------

The mirror moved to a node of its own at 1:2 and W/L = 0.25 (W = 5 um, L = 20 um), in strong inversion, and PBIAS got a branch of its own. The NBIAS diode and every copy of it that matters are 100 um² or 50 um² at L = 10 um. The sigma is now 1.9, 2.2 and 1.5 % at tt, ss_cold and ff_hot, and the ceiling margin is 1.84 at ss_cold (same commands, schematic).
