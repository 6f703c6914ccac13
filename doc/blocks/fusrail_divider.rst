fusrail_divider
===============

1. Design
---------

Three identical res_high_po units of 120 kOhm (W = 0.69 um, L = 252 um) set FB at 2/3 of VOUT with one unit above FB and two below. They draw 5 uA at 1.8 V, which is the regulator's minimum load. A 0.8 pF MIM capacitor across the upper unit keeps the ratio flat past the crossover.

2. Results
----------

The divider is judged through the regulator's rows, and its own ratio error is not separated from the EA's in them. The table compares the plan's budget with the design and with `signoff run signoff/fusrail.toml` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design or result
     - Budget
   * - Total resistance
     - 360 kOhm, three equal units
     - 360 kOhm
   * - Current at 1.8 V
     - 5 uA
     - 5 uA
   * - Ratio
     - 2/3 from identical units
     - 2/3
   * - Ratio error from mismatch
     - within the accuracy row's 3 sigma of 0.62 % at worst, which also holds the EA's offset
     - 0.1 %
   * - Regulated output at 1 mA, both ranges, three corners
     - 1.7949 to 1.8088 V
     - 1.773 to 1.827 V
