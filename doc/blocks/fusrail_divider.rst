fusrail_divider
===============

1. Design
---------

Three identical res_high_po units of 120 kOhm (W = 0.69 um, L = 252 um) set FB at 2/3 of VOUT with one unit above FB and two below. They draw 5 uA at 1.8 V, which is the regulator's minimum load. A 0.8 pF MIM capacitor across the upper unit keeps the ratio flat past the crossover.

2. Results
----------

The divider is judged through the regulator's rows. The regulated output at 1 mA lies between 1.7832 V and 1.807 V over the three corners and both ranges (`signoff run signoff/fusrail.toml`, schematic), and the divider's own ratio error is not separated from the EA's in that figure.
