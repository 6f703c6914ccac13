Bias monitor ringing at ff, 0 C
===============================

1. Symptom
----------

At ff, 0 C and 3.0 V, the bias_start case with EN low for 100 ns gave 2.23 us against the 2 us limit (`signoff sim benches/crossings.toml bias_start --corner ff_cold --schematic`). The bench's monitor current alternated by about 4 % from one time step to the next, and crept from 0.93 to 0.88 uA over 40 us while NBIAS stayed at 0.91346 V to five digits.

2. Cause
--------

The monitor is a copy of the 100 um² NBIAS diode, read by the current of its drain source. Under the trapezoidal rule, a capacitor's current at each step is twice the step's charge change less the previous current, so an error left by the fast EN edge alternates in sign and barely decays once the steps grow to microseconds. The same device alone, with the same gate waveform at 0 C, reads a steady 0.9124 uA.

3. Fix
------

The bias_start bench integrates with Gear's method. The monitor then settles to 0.9123 uA, and the same case reads 0.43 us, with the unit current's real overshoot to 1.31 uA about 0.7 us after the edge still visible. The worst of the six cases is 1.37 us at ff_hot over tt, ss_cold, ff_hot and ff_cold (`signoff sim benches/crossings.toml bias_start --corner ff_cold,tt,ss_cold,ff_hot --schematic`).
