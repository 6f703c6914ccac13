Model fit stopped by a circuit short of start-up current
========================================================

1. Symptom
----------

With the mirror diode typed four times too wide, the model bench gave no value at any corner, so the model's wake-up row could not fail on the slip (`signoff run signoff/fusrail.toml --only faults`, diode_width_model). The fit stopped at its full-load operating point in the high range at tt, with "regulator not alive at hi_full (vout 0.6657 V)".

2. Cause
--------

A quarter of the mirror ratio leaves a start-up ceiling of about 8 mA at tt, below the 10 mA full load. The fit took its load regulation and loop crossover at full load alone, and treated a point out of regulation as a failed run.

3. Fix
------

The regulation and loop points are taken at the largest of 1, 0.5 and 0.25 of full load at which the regulator holds every point, and the fit file's banner and the bench's output name the share used. Any other failure still stops the fit. The intact circuit is fitted at full load at every corner. With the slip at tt the fit runs at half load, the model wakes in 22.76 us against the transistors' 22.76 us, and the model_wake_time row fails as it should (`signoff sim signoff/fusrail.toml model --corner tt` on a patched copy).
