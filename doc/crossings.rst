Crossings and RANGE changes
===========================

This file is written by `make crossings` from fresh runs. Do not edit it by hand.

1. Crossings
------------

The short benches were run once at each crossing of process, input, temperature and passives that the CI corners leave out. Each cell gives the worst figure of the row at that corner, marked with the netlist of the core that the run simulated (its schematic, or its extracted layout). The gate buffer, pass device and divider are always schematic. The crossings are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Input
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 2.2 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 2.2 V
     - 85 C
     - typical
   * - ff_cold
     - ff
     - 3.0 V
     - 0 C
     - typical
   * - ss_cold_rc_low
     - ss
     - 2.2 V
     - 0 C
     - res low, cap low
   * - ff_hot_rc_high
     - ff
     - 3.0 V
     - 85 C
     - res high, cap high
   * - tt_rc_high
     - tt
     - 2.5 V
     - 27 C
     - res high, cap high
   * - tt_rc_low
     - tt
     - 2.5 V
     - 27 C
     - res low, cap low

The runs were made with the commands below, one a corner.

* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner ss_hot --out build/crossings/ss_hot``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner ff_hot_low --out build/crossings/ff_hot_low``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner ff_cold --out build/crossings/ff_cold``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner ss_cold_rc_low --out build/crossings/ss_cold_rc_low``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner ff_hot_rc_high --out build/crossings/ff_hot_rc_high``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner tt_rc_high --out build/crossings/tt_rc_high``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable --corner tt_rc_low --out build/crossings/tt_rc_low``

The table gives the row, its limit and the worst figure at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 9 9 9

   * - Row
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
     - tt_rc_high
     - tt_rc_low
   * - Regulated output, 1 mA, both ranges, typical corner
     - at least 1.773, at most 1.827 V
     - 1.8092 (extracted)
     - 1.807 (extracted)
     - 1.8054 (extracted)
     - 1.8063 (extracted)
     - 1.8082 (extracted)
     - 1.8063 (extracted)
     - 1.8069 (extracted)
   * - Regulated output, 1 mA, both ranges
     - at least 1.773, at most 1.827 V
     - 1.8092 (extracted)
     - 1.807 (extracted)
     - 1.8054 (extracted)
     - 1.8063 (extracted)
     - 1.8082 (extracted)
     - 1.8063 (extracted)
     - 1.8069 (extracted)
   * - Enable to within 1 % of final, high range, 1 mA
     - at most 20 us
     - 7.4109 (extracted)
     - 7.7483 (extracted)
     - 6.4213 (extracted)
     - 6.8168 (extracted)
     - 6.808 (extracted)
     - 7.7442 (extracted)
     - 6.0097 (extracted)
   * - Loop phase margin, low range, 0 to 1 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 76.056 (extracted)
     - 73.959 (extracted)
     - 67.553 (extracted)
     - 75.494 (extracted)
     - 70.229 (extracted)
     - 71.506 (extracted)
     - 73.786 (extracted)
   * - Loop phase margin, high range, 0 to 10 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 74.056 (extracted)
     - 73.515 (extracted)
     - 70.912 (extracted)
     - 74.745 (extracted)
     - 71.4 (extracted)
     - 73.966 (extracted)
     - 72.991 (extracted)
   * - Undershoot for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input
     - at most 100 mV
     - 11.655 (extracted)
     - 10.935 (extracted)
     - 8.5079 (extracted)
     - 8.6883 (extracted)
     - 11.741 (extracted)
     - 10.547 (extracted)
     - 8.8416 (extracted)
   * - PSRR at 100 kHz, high range, 10 mA, 2.5 V input
     - at least 25 dB
     - 45.316 (extracted)
     - 45.225 (extracted)
     - 46.099 (extracted)
     - 47.065 (extracted)
     - 44.478 (extracted)
     - 45.256 (extracted)
     - 46.944 (extracted)
   * - Bias current at 90 % of final after enable or input is up
     - at most 2 us
     - 1.7937 (extracted)
     - 1.4515 (extracted)
     - 0.42819 (extracted)
     - 0.91735 (extracted)
     - 0.73646 (extracted)
     - 0.6937 (extracted)
     - 0.74751 (extracted)
   * - PSRR at DC, high range, 10 mA, 2.5 V input
     - at least 60 dB
     - 47.333 (extracted), **missed**, stretch row
     - 48.026 (extracted), **missed**, stretch row
     - 49.006 (extracted), **missed**, stretch row
     - 48.959 (extracted), **missed**, stretch row
     - 47.333 (extracted), **missed**, stretch row
     - 47.753 (extracted), **missed**, stretch row
     - 49.323 (extracted), **missed**, stretch row
   * - Loop gain margin to 1 GHz, high range, 10 mA, ESR 20 mOhm
     - at least 10 dB
     - 26.564 (extracted)
     - 26.63 (extracted)
     - 22.838 (extracted)
     - 23.591 (extracted)
     - 25.333 (extracted)
     - 24.946 (extracted)
     - 22.799 (extracted)
   * - Enable to the last entry within 1 % of final, no load, both ranges
     - at most 20 us
     - 7.6716 (extracted)
     - 7.9764 (extracted)
     - 6.6145 (extracted)
     - 6.8907 (extracted)
     - 7.0459 (extracted)
     - 7.9592 (extracted)
     - 6.2264 (extracted)
   * - Output peak after EN is low for 0.2 or 2 us, high range, 10 mA
     - at most 1.827 V
     - 1.8029 (extracted)
     - 1.8009 (extracted)
     - 1.8012 (extracted)
     - 1.8024 (extracted)
     - 1.8015 (extracted)
     - 1.7999 (extracted)
     - 1.807 (extracted)
   * - Peak input current during wake-up, 1 mA, both ranges
     - at most 60 mA
     - 42.335 (extracted)
     - 39.139 (extracted)
     - 45.304 (extracted)
     - 44.114 (extracted)
     - 41.401 (extracted)
     - 37.821 (extracted)
     - 47.819 (extracted)

2. RANGE changes under load
---------------------------

RANGE was flipped at 1 mA after the output had settled, in each direction, with ``signoff sim benches/crossings.toml range_change --corner tt,ss_cold,ff_hot --at range=0,1 --out build/crossings/range_change``, on the extracted core. The excursion is the largest distance from the output before the flip, the shift is the change of the regulated level, and the settling time runs from the flip to the last entry into 0.1 % of the final output.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - Corner
     - Direction
     - Excursion (mV)
     - Shift (mV)
     - Settling (us)
   * - tt
     - low to high
     - 21.8
     - 9.5
     - 1.33
   * - tt
     - high to low
     - 9.5
     - -9.5
     - 0.92
   * - ss_cold
     - low to high
     - 19.9
     - 10.8
     - 1.03
   * - ss_cold
     - high to low
     - 10.8
     - -10.8
     - 1.11
   * - ff_hot
     - low to high
     - 24.7
     - 8.8
     - 1.59
   * - ff_hot
     - high to low
     - 8.9
     - -8.8
     - 0.83
