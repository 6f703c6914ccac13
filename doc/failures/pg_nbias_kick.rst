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

The comparator's gates hang on NBIASF, a copy of NBIAS behind 100 kOhm of res_high_po inside the block, which carries no DC current. bias_start then reads 0 us in that case and 1.20 us at worst over tt, ss_cold and ff_hot, and 1.98 us at ss, 85 C and 2.2 V, as before the comparator's filter (`signoff sim benches/crossings.toml bias_start --corner ss_hot,ff_hot_low,ss_cold,ff_hot,tt --samples 0`, extracted core). A 0.5 pF MIM capacitor on NBIASF was tried first. It met the row on the CI corners, but the bias must charge it at start-up, and bias_start at ss, 85 C and 2.2 V rose to 2.25 us in the crossing record. A 0.1 pF capacitor behind 200 kOhm still gave 2.04 us there.
