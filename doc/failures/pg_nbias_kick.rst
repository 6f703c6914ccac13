Power-good edge kicks the bias monitor
======================================

1. Symptom
----------

On the extracted core, the bias_start row read 8.71 us at ss_cold with EN tied to an input ramped in 10 us, against 2 us (the CI run of `signoff run signoff/fusrail.toml`), although the same case had met the row before the divider's set point moved. The bias monitor's current dipped from 0.795 to 0.646 uA for about 2 ns at 19.70 us, where PG rose at the end of the wake-up, and the row takes the last entry into 90 % of the final current.

2. Cause
--------

The run's waveforms, with NBIAS and PG saved in a copy of the deck, show NBIAS stepping by 3 mV within a nanosecond at the PG edge. The switch drivers, the tails, the keep-alives and the floors of the comparator all have their gates on NBIAS, and their drains and sources step by volts at an edge. The monitor's gate-drain capacitance carries the step into its drain current, and every copy of the unit current sees the same step. The tail switches on the tails' drains had removed the larger dip (failure note Power-good edge dips the bias), but this fast kick remained, and the PG edge now fell just where it crossed 90 %.

3. Fix
------

The comparator's gates hang on NBIASF, a copy of NBIAS filtered by 100 kOhm of res_high_po and a 0.5 pF MIM capacitor inside the block. No DC current flows in the resistor. bias_start now reads 0 us in that case and 1.36 us at worst over tt, ss_cold and ff_hot, and the worst VREF kick at a PG edge falls from 0.71 to 0.40 mV (`signoff sim signoff/fusrail.toml bias_start power_good --corner tt,ff_hot,ss_cold --samples 0`, extracted core).
