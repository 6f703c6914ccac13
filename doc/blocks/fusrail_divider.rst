fusrail_divider
===============

1. Design
---------

The divider is a res_high_po string from VOUT to VSS of about 360 kOhm at code 0000, which draws 5 uA at 1.8 V, the regulator's minimum load. FB sits near 2/3 of VOUT, with 119.2 kOhm above it. The two power-good taps (PGRISE and PGFALL) are placed above FB. The long resistors are W = 0.69 um. A 0.8 pF MIM capacitor from VOUT to FB keeps the ratio flat past the loop crossover.

The resistor below FB is 5 um longer than a ratio of exactly 2/3 needs, which sets code 0000 0.33 % low. The untrimmed output falls with load by 0.7 to 0.9 % from no load to full load in high range, and by 0.8 to 0.9 % from no load to 1 mA in low range, so the set point places that spread, with its mismatch, in the middle of the 1.5 % window (the rows accuracy_no_load, accuracy_low_range and accuracy).

The output trim is placed at the foot of the string, where every node lies within 0.14 V of VSS. Segments of 1, 2, 4 and 8 units are shorted by NMOS switches gated from the VIN-level lines SHORT1, SHORT2, SHORT4 and SHORT8, so each switch has the whole input less 0.14 V as gate drive. No switch lies in the FB path. TRIM[3:0] is read as two's complement. A high TRIM0 to TRIM2 shorts its segment and raises the output, and the 8-unit segment is shorted while TRIM3 is low and inserted while it is high, which lowers the output by eight steps.

A unit is one res_high_po of W = 2.85 um and L = 14.83 um, 1.835 kOhm at tt. At that width the contact head is a twelfth of the unit and a unit's mismatch sigma is 0.4 %, against 2 % for a unit of the string's own width. Each switch's on-resistance is in proportion to the segment it shorts (W = 160, 80, 40 and 20 um at L = 0.5 um for the 1, 2, 4 and 8-unit segments), so each unit of segment carries 19 Ohm of switch at tt (18 and 21 Ohm at ss_cold and ff_hot). The resistance below FB is then a constant less the code's value times one effective unit, and every step is 0.25 % of the output. With equal switches the steps would instead differ by up to three switch resistances. An off switch leaks too little to matter: with its gate pulled 0.6 V below VSS, the steps and ranges of the divider alone at ff_hot (an operating point of the cell at each code) move by 0.0001 % at most.

The steps still grow with the code, from 0.22 % at 1000 to 0.27 % at 0111, because the trim changes the resistance below FB and the output goes as its inverse. The range is +1.8 % at 0111 and -1.9 % at 1000.

2. Trim codes
-------------

The table gives the output at each code at tt, 2.2 V input, 10 mA and high range, read at the end of each dwell of one walk over the codes in the run without mismatch of `signoff run signoff/fusrail.toml` (extracted core). The step is taken from the code above, in % of the output at 0000.

.. list-table::
   :header-rows: 1

   * - Code
     - VOUT (V)
     - From 0000 (%)
     - Step (%)
   * - 1000
     - 1.7584
     - -1.872
     - -
   * - 1001
     - 1.7623
     - -1.650
     - 0.222
   * - 1010
     - 1.7664
     - -1.425
     - 0.225
   * - 1011
     - 1.7705
     - -1.196
     - 0.228
   * - 1100
     - 1.7746
     - -0.964
     - 0.232
   * - 1101
     - 1.7789
     - -0.729
     - 0.235
   * - 1110
     - 1.7831
     - -0.490
     - 0.239
   * - 1111
     - 1.7875
     - -0.247
     - 0.242
   * - 0000
     - 1.7919
     - 0
     - 0.247
   * - 0001
     - 1.7964
     - +0.250
     - 0.250
   * - 0010
     - 1.8009
     - +0.503
     - 0.254
   * - 0011
     - 1.8056
     - +0.761
     - 0.257
   * - 0100
     - 1.8102
     - +1.023
     - 0.262
   * - 0101
     - 1.8150
     - +1.288
     - 0.265
   * - 0110
     - 1.8198
     - +1.558
     - 0.270
   * - 0111
     - 1.8247
     - +1.832
     - 0.274

3. Results
----------

The table gives the trim rows at each corner from the same run, on the extracted core at 2.2 V, 10 mA and high range. The first five figures are from the runs without mismatch, the rest over the 20 mismatch samples that the run takes at each corner. The trimmed error is the mean and 3 sigma of the error at each sample's best code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Least step (%)
     - 0.223
     - 0.224
     - 0.220
     - 0.15
   * - Largest step (%)
     - 0.274
     - 0.277
     - 0.270
     - 0.35
   * - Range up, 0111 from 0000 (%)
     - 1.832
     - 1.855
     - 1.805
     - 1.5
   * - Range down, 1000 below 0000 (%)
     - 1.872
     - 1.894
     - 1.847
     - 1.8
   * - EA output below its rail at 0111 (mV)
     - 1048
     - 965
     - 1155
     -
   * - Steps over 20 samples (%)
     - 0.221 to 0.276
     - 0.223 to 0.279
     - 0.218 to 0.272
     - 0.15 to 0.35
   * - Untrimmed error at 0000, 20 samples (%)
     - -0.728 to -0.203
     - -0.826 to -0.271
     - -0.610 to -0.097
     -
   * - Trimmed error, mean and 3 sigma (%)
     - -0.213 to +0.185
     - -0.236 to +0.247
     - -0.223 to +0.242
     - -0.25 to 0.25
   * - Samples trimmed to an end code
     - 0 of 20
     - 0 of 20
     - 0 of 20
     -

Every row is met at every corner. At ss_cold the pass device has about 0.37 V across it at code 0111, and the EA output still sits 0.96 V below its rail, so the top code regulates.

The trimmed error is set by the step. Its 3 sigma is close to the 0.87 of a step that a uniform spread between the codes would give, so the margin to the 0.25 % limit is 0.003 % at ss_cold and 0.008 % at ff_hot. A smaller step would cost the downward range, whose margin is 0.047 % at ff_hot.

4. Verification
---------------

The trim bench wakes the regulator at code 1000 and walks the codes in value order up to 0111, one every 2 us from 25 us, in one transient, so that each mismatch sample keeps one draw over all codes. The measure reads the codes from the TRIM pins themselves. It withholds every figure unless the regulator is alive at code 0000 (output within 1.5 % of 1.8 V and the bias running), the bias runs at every code, and the EA output at 0111 stays at least 0.1 V below the highest level it reaches during wake-up.

On the schematic core at tt, the bench gives no figure with EN held low (`--at enable=0`, bias not alive at code 1000) nor on a copy with the divider reversed (2.108 V at code 0000), both run with `signoff sim signoff/fusrail.toml trim --corner tt --schematic -j 2 --samples 0`.

The planted fault trim_segments_swapped puts the 2-unit and 4-unit segments on each other's switch. On a patched copy, the trim bench at tt gives steps of -0.787 % (0011 to 0100) and -0.698 % (1011 to 1100), and the trim_step row fails, while both range rows still pass.

The trim rows run in CI on the extracted core, and the trim bench runs at the crossings without mismatch (doc/crossings.rst).
