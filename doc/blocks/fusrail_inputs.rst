fusrail_inputs
==============

1. Design
---------

The cell reads EN, RANGE and TRIM0 to TRIM3 from 1.8 V logic and gives the rest of the macro VIN-level lines, so that no gate inside the macro is driven by a pin. A CMOS inverter on VIN cannot read a 1.8 V high, because its PMOS keeps 1.2 V of gate drive at 3.0 V input. Each stage is therefore an NMOS gated by the pin into a weak pull-up, followed by an inverter on VIN. A high pin draws only the pull-up's current.

The EN stage's input is W = 1 um, L = 1 um. Its hold pull-up is four PMOS of W = 0.42 um, L = 20 um in series with their gates on VSS, about 180 nA at tt. A second PMOS (W = 0.42 um, L = 10 um), eight times as strong, is gated by ENI and conducts only while the regulator is disabled. To enable the regulator the input must sink nine times the hold current, and to keep it enabled only the hold current, which sets the hysteresis. Neither pull-up depends on the bias, so the stage switches before the bias runs and does not move while the injector pulls PBIAS down. With EN low the input is off and the stage draws leakage alone.

The RANGE and TRIM stages have an input of W = 1 um, L = 3 um in series with an NMOS on ENI, so a high pin draws nothing while the regulator is disabled. Their pull-ups copy PBIAS at W = 0.42 um, L = 6 um, about 65 nA at tt, and a PMOS on ENI holds the node at VIN while PBIAS is at VIN. The TRIM3 stage ends in a NAND with ENI, so SHORT8 is high while TRIM3 is low and the regulator is enabled. RANGEI and every SHORT line are low while the regulator is disabled. Switches and inverters are drawn at L = 1 um, which leaves room for a gate stub between the contacts of a grouped unit in the layout.

The cell's ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - EN
     - input
     - enable, 1.8 V logic
   * - RANGE
     - input
     - range select, 1.8 V logic
   * - TRIM0 to TRIM3
     - input
     - trim code, 1.8 V logic
   * - PBIAS
     - input
     - the bias's PMOS gate, copied by the RANGE and TRIM pull-ups
   * - ENI, ENB
     - output
     - enable at VIN level and its complement
   * - RANGEI
     - output
     - range at VIN level, high for high range
   * - SHORT1, SHORT2, SHORT4
     - output
     - high while TRIM0, TRIM1 and TRIM2 are high and the regulator is enabled
   * - SHORT8
     - output
     - high while TRIM3 is low and the regulator is enabled

2. Results
----------

The block bench benches/inputs_block.sp holds the cell and the bias with the EA's and buffer's gate loads, and feeds the cell from a supply of its own at the corner's input. Every pin is driven through 1 kOhm. EN ramps from 0 to 1.8 V and back in 100 us each way while RANGE and TRIM are low, and RANGE and TRIM ramp up and down together in 100 us each way while EN is high. A level is the pin's voltage when the stage's output crosses half the input. The stages' supply current is taken with every other pin high and with every other pin low, with EN high and with EN low.

The table gives the figures from the schematic. The first three columns come from `signoff sim signoff/fusrail.toml inputs_block --corner tt --schematic -j 2` and the same command at ss_cold and ff_hot. The crossings come from the same command with `--corner ss_cold --at temp=85`, `--corner ff_hot --at vdd=2.2` and `--corner ff_hot --at temp=0`. TRIM0 to TRIM2 give RANGE's levels to within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 2.2 V, 85 C
     - ff, 2.2 V, 85 C
     - ff, 3.0 V, 0 C
   * - EN rising (V)
     - 0.959
     - 0.995
     - 0.900
     - 0.895
     - 0.824
     - 0.999
   * - EN falling (V)
     - 0.793
     - 0.847
     - 0.702
     - 0.712
     - 0.643
     - 0.827
   * - EN hysteresis (mV)
     - 166
     - 148
     - 198
     - 183
     - 181
     - 172
   * - RANGE rising (V)
     - 0.829
     - 0.889
     - 0.733
     - 0.778
     - 0.729
     - 0.840
   * - RANGE falling (V)
     - 0.797
     - 0.859
     - 0.697
     - 0.744
     - 0.699
     - 0.808
   * - TRIM3 rising (V)
     - 0.833
     - 0.892
     - 0.737
     - 0.782
     - 0.732
     - 0.844
   * - TRIM3 falling (V)
     - 0.795
     - 0.857
     - 0.695
     - 0.742
     - 0.697
     - 0.806
   * - Enabled, every pin high (nA)
     - 514
     - 399
     - 704
     - 393
     - 513
     - 757
   * - Enabled, other pins low (nA)
     - 181
     - 110
     - 299
     - 97
     - 129
     - 368
   * - Disabled, other pins high (nA)
     - 0.185
     - 0.183
     - 0.257
     - 0.201
     - 0.244
     - 0.184
   * - Disabled, every pin low (nA)
     - 0.039
     - 0.034
     - 0.099
     - 0.051
     - 0.085
     - 0.047

Every level lies between 0.64 and 1.00 V, and the EN hysteresis is 148 mV or more. With 20 mismatch samples at tt (`signoff sim signoff/fusrail.toml inputs_block --corner tt --schematic --samples 20 -j 2`) the levels have a sigma of 11 mV on EN and 6 to 9 mV on RANGE and TRIM, and the stages draw at most 548 nA with every pin high.

In the regulator at tt on the schematic (`signoff sim signoff/fusrail.toml regulate wake quiescent standby bias_start --corner tt --schematic -j 2`) every row printed is met. The quiescent current is 19.24 uA in low range and 84.56 uA in high range, and the input current with EN low at 85 C is 1.3 nA. With EN low at ff_hot, RANGE at either level and the trim code at 0000 or 1111, the macro draws at most 3.6 nA (`signoff sim signoff/fusrail.toml standby --corner ff_hot --schematic --at range=0,1 --at trim_code=0,15 -j 2`).

3. Budget
---------

The stages draw 514 nA at tt with every pin high, against the 1 uA of the plan, and 757 nA at worst at ff, 0 C and 3.0 V. A slow EN edge in the whole regulator is not run by any bench of the project yet; it belongs to the logic-level bench of the plan, which is not written.
