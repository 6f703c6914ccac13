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
     - 9.66
     - 9.66
     - 1.08
     -
     -
     - extracted
   * - load_release
     - Load release, 10 to 0.1 mA
     - ss_cold
     - 11.41
     - 11.41
     - 1.11
     -
     -
     - extracted
   * - load_release
     - Load release, 10 to 0.1 mA
     - ff_hot
     - 9.19
     - 9.19
     - 1.12
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - tt
     - 14.94
     - -14.84
     - 0.69
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - ss_cold
     - 14.46
     - -14.44
     - 0.79
     -
     -
     - extracted
   * - load_onset
     - Load step, 0 to 10 mA
     - ff_hot
     - 19.18
     - -19.05
     - 0.56
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - tt
     - 3.25
     - 2.96
     - 1.26
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - tt
     - 3.58
     - -2.96
     - 1.25
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - ss_cold
     - 3.39
     - 3.39
     - 1.30
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - ss_cold
     - 3.92
     - -3.39
     - 1.25
     -
     -
     - extracted
   * - line_step
     - Input step, 2.2 to 3.0 V
     - ff_hot
     - 3.25
     - 2.83
     - 1.23
     -
     -
     - extracted
   * - line_step
     - Input step, 3.0 to 2.2 V
     - ff_hot
     - 3.62
     - -2.83
     - 1.24
     -
     -
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - tt
     -
     -
     -
     - 1.8000
     - 1.8000
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - ss_cold
     -
     -
     -
     - 1.7988
     - 1.7988
     - extracted
   * - supply_ramp
     - Input ramp from 0 over 1 ms
     - ff_hot
     -
     -
     -
     - 1.8026
     - 1.8026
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
