Crossings and RANGE changes
===========================

This file is written by `make crossings` from fresh runs. Do not edit it by hand.

1. Crossings
------------

The short benches were run once, without mismatch samples, at each crossing of process, input, temperature and passives that the CI corners leave out. Each cell gives the worst figure of the row at that corner, marked with the netlist of the core that the run simulated (its schematic, or its extracted layout). The gate buffer, pass device and divider are always schematic. The crossings are the following.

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

* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner ss_hot --samples 0 --out build/crossings/ss_hot``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_cold --samples 0 --out build/crossings/ff_cold``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner ss_cold_rc_low --samples 0 --out build/crossings/ss_cold_rc_low``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_hot_rc_high --samples 0 --out build/crossings/ff_hot_rc_high``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner tt_rc_high --samples 0 --out build/crossings/tt_rc_high``
* ``signoff sim benches/crossings.toml regulate wake stability load_step psrr bias_start reenable logic_level trim power_good --corner tt_rc_low --samples 0 --out build/crossings/tt_rc_low``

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
     - 1.79 (extracted)
     - 1.7894 (extracted)
     - 1.7922 (extracted)
     - 1.7899 (extracted)
     - 1.7923 (extracted)
     - 1.7899 (extracted)
     - 1.7915 (extracted)
   * - Regulated output, 1 mA, both ranges
     - at least 1.773, at most 1.827 V
     - 1.79 (extracted)
     - 1.7894 (extracted)
     - 1.7922 (extracted)
     - 1.7899 (extracted)
     - 1.7923 (extracted)
     - 1.7899 (extracted)
     - 1.7915 (extracted)
   * - Enable to within 1 % of final, high range, 1 mA
     - at most 20 us
     - 8.0509 (extracted)
     - 8.4095 (extracted)
     - 7.0601 (extracted)
     - 7.2987 (extracted)
     - 7.6358 (extracted)
     - 8.5816 (extracted)
     - 6.498 (extracted)
   * - Loop phase margin, low range, 0 to 1 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 73.208 (extracted)
     - 70.28 (extracted)
     - 63.294 (extracted)
     - 72.767 (extracted)
     - 65.866 (extracted)
     - 67.707 (extracted)
     - 70.722 (extracted)
   * - Loop phase margin, high range, 0 to 10 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 67.527 (extracted)
     - 66.967 (extracted)
     - 64.12 (extracted)
     - 67.124 (extracted)
     - 64.186 (extracted)
     - 66.34 (extracted)
     - 65.263 (extracted)
   * - Undershoot for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input
     - at most 100 mV
     - 11.625 (extracted)
     - 10.945 (extracted)
     - 8.533 (extracted)
     - 8.6789 (extracted)
     - 11.763 (extracted)
     - 10.541 (extracted)
     - 8.8382 (extracted)
   * - PSRR at 100 kHz, high range, 10 mA, 2.5 V input
     - at least 25 dB
     - 45.511 (extracted)
     - 45.286 (extracted)
     - 46.051 (extracted)
     - 47.116 (extracted)
     - 44.534 (extracted)
     - 45.3 (extracted)
     - 46.983 (extracted)
   * - Bias current at 90 % of final after enable or input is up
     - at most 2 us
     - 1.9797 (extracted)
     - 1.671 (extracted)
     - 0.37084 (extracted)
     - 0.84222 (extracted)
     - 0.74599 (extracted)
     - 0.60857 (extracted)
     - 0.66868 (extracted)
   * - PSRR at DC, high range, 10 mA, 2.5 V input
     - at least 60 dB
     - 47.372 (extracted), **missed**, stretch row
     - 47.965 (extracted), **missed**, stretch row
     - 48.848 (extracted), **missed**, stretch row
     - 48.864 (extracted), **missed**, stretch row
     - 47.253 (extracted), **missed**, stretch row
     - 47.638 (extracted), **missed**, stretch row
     - 49.235 (extracted), **missed**, stretch row
   * - Loop gain margin to 1 GHz, high range, 10 mA, ESR 20 mOhm
     - at least 10 dB
     - 26.266 (extracted)
     - 26.514 (extracted)
     - 22.58 (extracted)
     - 23.248 (extracted)
     - 25.145 (extracted)
     - 24.615 (extracted)
     - 22.654 (extracted)
   * - Enable to the last entry within 1 % of final, no load, both ranges
     - at most 20 us
     - 8.1836 (extracted)
     - 8.5248 (extracted)
     - 7.3249 (extracted)
     - 7.4264 (extracted)
     - 7.7761 (extracted)
     - 8.7543 (extracted)
     - 6.6971 (extracted)
   * - Output peak after EN is low for 0.2 or 2 us, high range, 10 mA
     - at most 1.827 V
     - 1.801 (extracted)
     - 1.8005 (extracted)
     - 1.8138 (extracted)
     - 1.798 (extracted)
     - 1.8026 (extracted)
     - 1.7983 (extracted)
     - 1.8009 (extracted)
   * - Peak input current after EN is low for 0.2 or 2 us, high range, 10 mA
     - at most 70 mA
     - 36.387 (extracted)
     - 35.636 (extracted)
     - 59.572 (extracted)
     - 43.595 (extracted)
     - 47.694 (extracted)
     - 42.967 (extracted)
     - 52.423 (extracted)
   * - Peak input current during wake-up, 1 mA, both ranges
     - at most 60 mA
     - 41.011 (extracted)
     - 37.426 (extracted)
     - 39.814 (extracted)
     - 44.017 (extracted)
     - 37.985 (extracted)
     - 33.45 (extracted)
     - 45.395 (extracted)
   * - Falls of the input current below 1 mA after passing 5 mA, before VOUT is within 1 %, EN ramped to 1.8 V over 1 ms, 1 mA
     - at most 0 
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
   * - VOUT within 1 % of final after EN passes 1.2 V, EN ramped to 1.8 V over 1 ms, 1 mA
     - at most 20 us
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
     - 0 (extracted)
   * - Enable to within 1 % of final, EN and RANGE at 1.2 V, high range, 1 mA
     - at most 20 us
     - 8.0639 (extracted)
     - 8.4196 (extracted)
     - 7.0719 (extracted)
     - 7.3134 (extracted)
     - 7.6505 (extracted)
     - 8.5966 (extracted)
     - 6.5123 (extracted)
   * - Input current with EN at 0.5 V, RANGE and TRIM at 1.2 V and at 0.5 V
     - at most 1 uA
     - 0.0045499 (extracted)
     - 0.016563 (extracted)
     - 0.0011034 (extracted)
     - 0.00039178 (extracted)
     - 0.018134 (extracted)
     - 0.0013644 (extracted)
     - 0.0013643 (extracted)
   * - Quiescent current, no load, low range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - at most 25 uA
     - 23.699 (extracted)
     - 22.959 (extracted)
     - 19.257 (extracted)
     - 24.918 (extracted)
     - 19.881 (extracted)
     - 18.484 (extracted)
     - 25.793 (extracted), **missed**
   * - Quiescent current, no load, high range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - at most 120 uA
     - 103.22 (extracted)
     - 101.89 (extracted)
     - 78.363 (extracted)
     - 98.426 (extracted)
     - 88.331 (extracted)
     - 76.106 (extracted)
     - 104.22 (extracted)
   * - Output step between trim codes adjacent in value, 2.2 V, 10 mA
     - at least 0.15, at most 0.35 %
     - 0.22324 (extracted)
     - 0.21888 (extracted)
     - 0.22016 (extracted)
     - 0.27779 (extracted)
     - 0.21919 (extracted)
     - 0.22148 (extracted)
     - 0.22219 (extracted)
   * - Output at code 0111 above code 0000, 2.2 V, 10 mA
     - at least 1.5 %
     - 1.8443 (extracted)
     - 1.8048 (extracted)
     - 1.8152 (extracted)
     - 1.8561 (extracted)
     - 1.8048 (extracted)
     - 1.8321 (extracted)
     - 1.8328 (extracted)
   * - Output at code 1000 below code 0000, 2.2 V, 10 mA
     - at least 1.8 %
     - 1.8828 (extracted)
     - 1.8469 (extracted)
     - 1.8567 (extracted)
     - 1.8938 (extracted)
     - 1.8478 (extracted)
     - 1.8727 (extracted)
     - 1.8725 (extracted)
   * - Output at PG's rising edge, codes 0000, 0111 and 1000
     - at least 96, at most 98 %
     - 96.448 (extracted)
     - 96.535 (extracted)
     - 96.672 (extracted)
     - 96.569 (extracted)
     - 96.57 (extracted)
     - 96.63 (extracted)
     - 96.55 (extracted)
   * - Output at PG's falling edge, codes 0000, 0111 and 1000
     - at least 94, at most 96 %
     - 94.286 (extracted)
     - 94.437 (extracted)
     - 94.515 (extracted)
     - 94.4 (extracted)
     - 94.403 (extracted)
     - 94.43 (extracted)
     - 94.414 (extracted)
   * - PG's rising threshold less its falling threshold
     - at least 1 %
     - 1.99 (extracted)
     - 1.9259 (extracted)
     - 1.9962 (extracted)
     - 1.9925 (extracted)
     - 2.0164 (extracted)
     - 2.0212 (extracted)
     - 1.9568 (extracted)
   * - PG edges through the overload and its release, one each way
     - at least 2, at most 2 
     - 2 (extracted)
     - 2 (extracted)
     - 2 (extracted)
     - 2 (extracted)
     - 2 (extracted)
     - 2 (extracted)
     - 2 (extracted)
   * - Step at the VREF pin at a PG edge, driven through 10 kOhm
     - at most 1.3 mV
     - 0.53763 (extracted)
     - 0.4855 (extracted)
     - 0.37231 (extracted)
     - 0.39719 (extracted)
     - 0.36745 (extracted)
     - 0.41223 (extracted)
     - 0.52048 (extracted)
   * - PG's rise after the output is within 1 % of final at wake-up, 1 mA
     - at most 1 us
     - 0.29489 (extracted)
     - 0.24857 (extracted)
     - 0.29457 (extracted)
     - 0.31484 (extracted)
     - 0.32331 (extracted)
     - 0.31214 (extracted)
     - 0.27696 (extracted)
   * - PG before the output first passes 96 % of final at wake-up, 1 mA
     - at most 0.1 V
     - 0.00091778 (extracted)
     - 0.00093995 (extracted)
     - 0.0013331 (extracted)
     - 0.00087978 (extracted)
     - 0.0013635 (extracted)
     - 0.0010715 (extracted)
     - 0.0010714 (extracted)
   * - PG with EN low, input steady or ramped from 0
     - at most 0.1 V
     - 0.00045795 (extracted)
     - 0.00030875 (extracted)
     - 0.00058519 (extracted)
     - 0.00073057 (extracted)
     - 0.00033626 (extracted)
     - 0.00051964 (extracted)
     - 0.00052169 (extracted)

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
     - 22.6
     - 9.4
     - 1.42
   * - tt
     - high to low
     - 12.1
     - -9.4
     - 2.22
   * - ss_cold
     - low to high
     - 21.8
     - 10.7
     - 1.24
   * - ss_cold
     - high to low
     - 13.2
     - -10.7
     - 2.43
   * - ff_hot
     - low to high
     - 25.8
     - 8.8
     - 1.81
   * - ff_hot
     - high to low
     - 11.1
     - -8.8
     - 2.09
