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

* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner ss_hot --samples 0 --out build/crossings/ss_hot``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_hot_low --samples 0 --out build/crossings/ff_hot_low``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_cold --samples 0 --out build/crossings/ff_cold``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner ss_cold_rc_low --samples 0 --out build/crossings/ss_cold_rc_low``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner ff_hot_rc_high --samples 0 --out build/crossings/ff_hot_rc_high``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner tt_rc_high --samples 0 --out build/crossings/tt_rc_high``
* ``signoff sim benches/crossings.toml regulate wake wake_gap stability load_step psrr bias_start reenable logic_level trim power_good --corner tt_rc_low --samples 0 --out build/crossings/tt_rc_low``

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
     - 8.038 (extracted)
     - 8.3928 (extracted)
     - 7.0257 (extracted)
     - 7.2826 (extracted)
     - 7.7039 (extracted)
     - 8.5618 (extracted)
     - 6.4815 (extracted)
   * - Loop phase margin, low range, 0 to 1 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 73.219 (extracted)
     - 70.292 (extracted)
     - 63.309 (extracted)
     - 72.779 (extracted)
     - 65.879 (extracted)
     - 67.721 (extracted)
     - 70.734 (extracted)
   * - Loop phase margin, high range, 0 to 10 mA, ESR 20 to 100 mOhm
     - at least 45 deg
     - 67.549 (extracted)
     - 66.987 (extracted)
     - 64.169 (extracted)
     - 67.148 (extracted)
     - 64.228 (extracted)
     - 66.372 (extracted)
     - 65.292 (extracted)
   * - Undershoot for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input
     - at most 100 mV
     - 11.622 (extracted)
     - 10.943 (extracted)
     - 8.5329 (extracted)
     - 8.6794 (extracted)
     - 11.76 (extracted)
     - 10.542 (extracted)
     - 8.8374 (extracted)
   * - PSRR at 100 kHz, high range, 10 mA, 2.5 V input
     - at least 25 dB
     - 45.379 (extracted)
     - 45.131 (extracted)
     - 45.876 (extracted)
     - 46.992 (extracted)
     - 44.359 (extracted)
     - 45.121 (extracted)
     - 46.848 (extracted)
   * - Bias current at 90 % of final after enable or input is up
     - at most 2 us
     - 1.7093 (extracted)
     - 1.4454 (extracted)
     - 0.35856 (extracted)
     - 0.8595 (extracted)
     - 0.77509 (extracted)
     - 0.60738 (extracted)
     - 0.67099 (extracted)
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
     - 26.257 (extracted)
     - 26.505 (extracted)
     - 22.572 (extracted)
     - 23.238 (extracted)
     - 25.137 (extracted)
     - 24.606 (extracted)
     - 22.645 (extracted)
   * - Enable to the last entry within 1 % of final, no load, both ranges
     - at most 20 us
     - 8.1544 (extracted)
     - 8.4883 (extracted)
     - 7.192 (extracted)
     - 7.2976 (extracted)
     - 7.8145 (extracted)
     - 8.7006 (extracted)
     - 6.6427 (extracted)
   * - EN to the last entry within 1 % of the output before EN was low for 0.3 or 2 ms with the load off, both ranges, no load and full load
     - at most 20 us
     - 4.4384 (extracted)
     - 4.374 (extracted)
     - 2.3682 (extracted)
     - 3.396 (extracted)
     - 3.4345 (extracted)
     - 3.639 (extracted)
     - 2.7962 (extracted)
   * - Output peak after EN is low for 0.2 or 2 us, high range, 10 mA
     - at most 1.827 V
     - 1.8009 (extracted)
     - 1.8002 (extracted)
     - 1.8111 (extracted)
     - 1.7975 (extracted)
     - 1.8027 (extracted)
     - 1.7983 (extracted)
     - 1.801 (extracted)
   * - Peak input current after EN is low for 0.2 or 2 us, high range, 10 mA
     - at most 70 mA
     - 28.757 (extracted)
     - 25.77 (extracted)
     - 44.394 (extracted)
     - 35.009 (extracted)
     - 29.886 (extracted)
     - 28.636 (extracted)
     - 35.03 (extracted)
   * - Peak input current during wake-up, 1 mA, both ranges
     - at most 60 mA
     - 39.52 (extracted)
     - 36.183 (extracted)
     - 37.197 (extracted)
     - 40.004 (extracted)
     - 37.028 (extracted)
     - 32.126 (extracted)
     - 43.392 (extracted)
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
     - 8.0525 (extracted)
     - 8.4032 (extracted)
     - 7.0377 (extracted)
     - 7.2997 (extracted)
     - 7.7176 (extracted)
     - 8.5776 (extracted)
     - 6.4974 (extracted)
   * - Input current with EN at 0.5 V, RANGE and TRIM at 1.2 V and at 0.5 V
     - at most 1 uA
     - 0.0045774 (extracted)
     - 0.016629 (extracted)
     - 0.0011097 (extracted)
     - 0.0003963 (extracted)
     - 0.018204 (extracted)
     - 0.0013706 (extracted)
     - 0.0013706 (extracted)
   * - Quiescent current, no load, low range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - at most 25 uA
     - 23.718 (extracted)
     - 22.99 (extracted)
     - 19.281 (extracted)
     - 24.936 (extracted)
     - 19.868 (extracted)
     - 18.506 (extracted)
     - 25.817 (extracted), **missed**
   * - Quiescent current, no load, high range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - at most 120 uA
     - 103.25 (extracted)
     - 101.96 (extracted)
     - 78.508 (extracted)
     - 98.574 (extracted)
     - 88.383 (extracted)
     - 76.062 (extracted)
     - 104.24 (extracted)
   * - Output step between trim codes adjacent in value, 2.2 V, 10 mA
     - at least 0.15, at most 0.35 %
     - 0.22327 (extracted)
     - 0.2196 (extracted)
     - 0.22003 (extracted)
     - 0.27779 (extracted)
     - 0.21924 (extracted)
     - 0.2226 (extracted)
     - 0.22209 (extracted)
   * - Output at code 0111 above code 0000, 2.2 V, 10 mA
     - at least 1.5 %
     - 1.8443 (extracted)
     - 1.8048 (extracted)
     - 1.8151 (extracted)
     - 1.8561 (extracted)
     - 1.8048 (extracted)
     - 1.8321 (extracted)
     - 1.8328 (extracted)
   * - Output at code 1000 below code 0000, 2.2 V, 10 mA
     - at least 1.8 %
     - 1.8828 (extracted)
     - 1.8469 (extracted)
     - 1.8568 (extracted)
     - 1.8938 (extracted)
     - 1.8478 (extracted)
     - 1.8727 (extracted)
     - 1.8725 (extracted)
   * - Output at PG's rising edge, codes 0000, 0111 and 1000
     - at least 96, at most 98 %
     - 96.448 (extracted)
     - 96.537 (extracted)
     - 96.673 (extracted)
     - 96.571 (extracted)
     - 96.574 (extracted)
     - 96.629 (extracted)
     - 96.545 (extracted)
   * - Output at PG's falling edge, codes 0000, 0111 and 1000
     - at least 94, at most 96 %
     - 94.292 (extracted)
     - 94.437 (extracted)
     - 94.514 (extracted)
     - 94.4 (extracted)
     - 94.404 (extracted)
     - 94.432 (extracted)
     - 94.414 (extracted)
   * - PG's rising threshold less its falling threshold
     - at least 1 %
     - 1.9888 (extracted)
     - 1.9314 (extracted)
     - 1.9968 (extracted)
     - 1.9935 (extracted)
     - 2.0163 (extracted)
     - 2.0212 (extracted)
     - 1.9538 (extracted)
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
     - 0.44559 (extracted)
     - 0.48836 (extracted)
     - 0.46865 (extracted)
     - 0.42079 (extracted)
     - 0.34363 (extracted)
     - 0.36604 (extracted)
     - 0.48852 (extracted)
   * - PG's rise after the output is within 1 % of final at wake-up, 1 mA
     - at most 1 us
     - 0.29455 (extracted)
     - 0.24954 (extracted)
     - 0.29444 (extracted)
     - 0.31482 (extracted)
     - 0.3229 (extracted)
     - 0.31197 (extracted)
     - 0.2766 (extracted)
   * - PG before the output first passes 96 % of final at wake-up, 1 mA
     - at most 0.1 V
     - 0.00090223 (extracted)
     - 0.00092605 (extracted)
     - 0.0012993 (extracted)
     - 0.00086519 (extracted)
     - 0.0013471 (extracted)
     - 0.0010577 (extracted)
     - 0.0010577 (extracted)
   * - PG with EN low, input steady or ramped from 0
     - at most 0.1 V
     - 0.00047242 (extracted)
     - 0.00030632 (extracted)
     - 0.00085366 (extracted)
     - 0.00060469 (extracted)
     - 0.00033261 (extracted)
     - 0.00029701 (extracted)
     - 0.00029453 (extracted)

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
     - 22.5
     - 9.4
     - 1.41
   * - tt
     - high to low
     - 12.1
     - -9.4
     - 2.23
   * - ss_cold
     - low to high
     - 21.8
     - 10.7
     - 1.23
   * - ss_cold
     - high to low
     - 13.2
     - -10.7
     - 2.43
   * - ff_hot
     - low to high
     - 25.6
     - 8.8
     - 1.78
   * - ff_hot
     - high to low
     - 11.1
     - -8.8
     - 2.09
