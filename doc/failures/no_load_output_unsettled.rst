Untrimmed output at no load read before it settled
==================================================

1. Symptom
----------

With mismatch at every corner, the row accuracy_no_load read 1.8303 V and accuracy_low_range 1.8294 V at ff_hot, 3 sigma above the mean of 20 samples, against 1.827 V, on the extracted core. Both were read from the regulate bench, the mean of VOUT over the last 2 us of a 40 us transient. At ff_hot, high range and no load, that mean was 1.8222 V on the extracted core against 1.8185 V on the schematic.

2. Cause
--------

The output was still moving at 40 us. The same deck run to 400 us by hand fell from 1.8222 V to 1.8195 V with a time constant of about 100 us, because the loop's crossover at no load lies near 1 kHz. Part of the gap between the netlists was therefore the transient, not the layout. A coarser step of 200 ns gave a different trajectory, so a longer transient would have had to keep the 50 ns step, at about 20 s a run and 120 runs a CI. Read at the operating point, the no-load output still reached 1.8303 V at 3 sigma at ff_hot. The untrimmed output spans from about +1.0 % at no load at ff_hot to -0.7 % at 10 mA at ss_cold, which with 3.5 mV of sigma fills the 1.5 % window.

3. Fix
------

A bench of its own, regulate_dc, reads VOUT and the bias monitor at the operating point, and its measure withholds the output unless the bias runs. It serves both rows, 180 runs in about 2 s each. The divider sets code 0000 0.33 % low (xrbot 5 um longer), which places the spread in the middle of the window. The trim units grew to 1.835 kOhm so that a step stays 0.25 % of the lower output. In `signoff run signoff/fusrail.toml` the rows now read 1.7953 to 1.8239 V and 1.7764 to 1.8230 V, and the locked accuracy row at 10 mA moves to -1.02 % at ss_cold.
