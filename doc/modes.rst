Mode changes
============

This file is written by `make modes` from fresh runs. Do not edit it by hand.

1. Conditions
-------------

The regulator was run in the high range at tt, ss_cold and ff_hot, with the 100 nF capacitor at an ESR of 20 mOhm. The load and input steps start at 40 us, well after the wake-up from EN at 1 us, and each edge takes 1 us. The benches and their conditions are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Change
     - Conditions
   * - load_release
     - Load from 10 to 0.1 mA
     - Corner's input
   * - load_onset
     - Load from 0 to 10 mA
     - Corner's input
   * - line_step
     - Input from 2.2 to 3.0 V and, 30 us later, back to 2.2 V
     - 10 mA, EN following the input
   * - supply_ramp
     - Input ramped from 0 to the corner's input over 1 ms
     - 1 mA, EN tied to VIN through its 1 kOhm

2. Results
----------

The excursion is the largest distance of the output, either way, from the level settled before the change. The shift is the settled level after the change less the level before it, and the settling time runs from the start of the edge to the last entry into 0.1 % of the level after. The regulator must be alive before and after each change, with the output between 1.773 and 1.827 V and the bias current above 0.5 uA, or the run is failed. For the ramp, the peak is held against 1.827 V, and the final level is given only where the output ends regulated. The core column gives the netlist of the core that the run simulated, read from the run folder. The gate buffer, pass device and divider are always schematic.

The figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 8 14 8 8 10 10 10

   * - Bench
     - Change
     - Corner
     - Excursion (mV)
     - Shift (mV)
     - Settling (us)
     - Peak (V)
     - Final (V)
     - Core
   * - load_release
     - Load release, 10 to 0.1 mA
     - tt
     - 9.73
     - 9.73
     - 1.11
     -
     -
     - extracted
   * - load_release
     - Load release, 10 to 0.1 mA
     - ss_cold
     - 11.53
     - 11.53
     - 1.16
     -
     -
     - extracted
   * - load_release
     - Load release, 10 to 0.1 mA
     - ff_hot
     - 9.25
     - 9.25
     - 1.16
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - tt
     - 12.29
     - -12.28
     - 0.72
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - ss_cold
     - 14.11
     - -14.11
     - 0.82
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - ff_hot
     - 14.47
     - -14.42
     - 0.51
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - tt
     - 3.27
     - 2.93
     - 1.25
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - tt
     - 3.59
     - -2.93
     - 1.22
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - ss_cold
     - 3.44
     - 3.40
     - 1.28
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - ss_cold
     - 4.35
     - -3.40
     - 1.21
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - ff_hot
     - 3.28
     - 2.79
     - 1.22
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - ff_hot
     - 3.62
     - -2.79
     - 1.23
     -
     -
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - tt
     -
     -
     -
     - 1.8066
     - 1.8066
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - ss_cold
     -
     -
     -
     - 1.8057
     - 1.8057
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - ff_hot
     -
     -
     -
     - 1.8088
     - 1.8088
     - extracted

The runs were made with the commands below, one a bench and corner.

* ``signoff sim benches/modes.toml load_release --corner tt -j 2 --out build/modes/load_release_tt``
* ``signoff sim benches/modes.toml load_release --corner ss_cold -j 2 --out build/modes/load_release_ss_cold``
* ``signoff sim benches/modes.toml load_release --corner ff_hot -j 2 --out build/modes/load_release_ff_hot``
* ``signoff sim benches/modes.toml load_onset --corner tt -j 2 --out build/modes/load_onset_tt``
* ``signoff sim benches/modes.toml load_onset --corner ss_cold -j 2 --out build/modes/load_onset_ss_cold``
* ``signoff sim benches/modes.toml load_onset --corner ff_hot -j 2 --out build/modes/load_onset_ff_hot``
* ``signoff sim benches/modes.toml line_step --corner tt -j 2 --out build/modes/line_step_tt``
* ``signoff sim benches/modes.toml line_step --corner ss_cold -j 2 --out build/modes/line_step_ss_cold``
* ``signoff sim benches/modes.toml line_step --corner ff_hot -j 2 --out build/modes/line_step_ff_hot``
* ``signoff sim benches/modes.toml supply_ramp --corner tt -j 2 --out build/modes/supply_ramp_tt``
* ``signoff sim benches/modes.toml supply_ramp --corner ss_cold -j 2 --out build/modes/supply_ramp_ss_cold``
* ``signoff sim benches/modes.toml supply_ramp --corner ff_hot -j 2 --out build/modes/supply_ramp_ff_hot``
