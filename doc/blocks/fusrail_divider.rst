fusrail_divider
===============

1. Design
---------

The divider is a res_high_po string from VOUT to VSS of 357.6 kOhm at code 0000, which draws 5 uA at 1.8 V, the regulator's minimum load. FB sits at 2/3 of VOUT, with 119.2 kOhm above it and 238.4 kOhm below. The two power-good taps (PGRISE and PGFALL) are placed above FB. The long resistors are W = 0.69 um. A 0.8 pF MIM capacitor from VOUT to FB keeps the ratio flat past the loop crossover.

The output trim is placed at the foot of the string, where every node lies within 0.14 V of VSS. Segments of 1, 2, 4 and 8 units are shorted by NMOS switches gated from the VIN-level lines SHORT1, SHORT2, SHORT4 and SHORT8, so each switch has the whole input less 0.14 V as gate drive. No switch lies in the FB path. TRIM[3:0] is read as two's complement. A high TRIM0 to TRIM2 shorts its segment and raises the output, and the 8-unit segment is shorted while TRIM3 is low and inserted while it is high, which lowers the output by eight steps.

A unit is one res_high_po of W = 2.85 um and L = 14.59 um, 1.808 kOhm at tt. At that width the contact head is a twelfth of the unit and a unit's mismatch sigma is 0.4 %, against 2 % for a unit of the string's own width. Each switch's on-resistance is in proportion to the segment it shorts (W = 160, 80, 40 and 20 um at L = 0.5 um for the 1, 2, 4 and 8-unit segments), so each unit of segment carries 19 Ohm of switch at tt (18 and 21 Ohm at ss_cold and ff_hot). The resistance below FB is then a constant less the code's value times 1.789 kOhm, and every step is one effective unit, 0.25 % of the output. With equal switches the steps would instead differ by up to three switch resistances. An off switch leaks too little to matter: with its gate pulled 0.6 V below VSS, the steps and ranges of the divider alone at ff_hot (an operating point of the cell at each code) move by 0.0001 % at most.

The steps still grow with the code, from 0.22 % at 1000 to 0.27 % at 0111, because the trim changes the resistance below FB and the output goes as its inverse. The range is +1.8 % at 0111 and -1.9 % at 1000.

2. Trim codes
-------------

The table gives the output at each code at tt, 2.2 V input, 10 mA and high range, read at the end of each dwell of one walk over the codes (`signoff sim signoff/fusrail.toml trim --corner tt --schematic -j 2`, schematic core, no mismatch). The step is taken from the code above, in % of the output at 0000.

.. list-table::
   :header-rows: 1

   * - Code
     - VOUT (V)
     - From 0000 (%)
     - Step (%)
   * - 1000
     - 1.7641
     - -1.877
     -
   * - 1001
     - 1.7681
     - -1.655
     - 0.223
   * - 1010
     - 1.7722
     - -1.428
     - 0.226
   * - 1011
     - 1.7763
     - -1.199
     - 0.229
   * - 1100
     - 1.7805
     - -0.966
     - 0.233
   * - 1101
     - 1.7847
     - -0.730
     - 0.236
   * - 1110
     - 1.7890
     - -0.491
     - 0.240
   * - 1111
     - 1.7934
     - -0.248
     - 0.243
   * - 0000
     - 1.7979
     - 0
     - 0.248
   * - 0001
     - 1.8024
     - +0.250
     - 0.250
   * - 0010
     - 1.8069
     - +0.505
     - 0.254
   * - 0011
     - 1.8116
     - +0.763
     - 0.258
   * - 0100
     - 1.8163
     - +1.025
     - 0.262
   * - 0101
     - 1.8211
     - +1.291
     - 0.266
   * - 0110
     - 1.8259
     - +1.562
     - 0.270
   * - 0111
     - 1.8309
     - +1.836
     - 0.275

3. Results
----------

The table gives the trim rows at each corner from `signoff sim signoff/fusrail.toml trim --corner CORNER --schematic -j 2`, run once at tt, ss_cold and ff_hot, all on the schematic core at 2.2 V, 10 mA and high range. The first five figures are from the run without mismatch. The step spread, the untrimmed error and the trimmed error are over the 20 mismatch samples of the same run, which a second run at tt with `--samples 20` repeated exactly. The trimmed error is the mean and 3 sigma of the error at each sample's best code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Least step (%)
     - 0.223
     - 0.225
     - 0.220
     - 0.15
   * - Largest step (%)
     - 0.275
     - 0.278
     - 0.270
     - 0.35
   * - Range up, 0111 from 0000 (%)
     - 1.836
     - 1.860
     - 1.809
     - 1.5
   * - Range down, 1000 below 0000 (%)
     - 1.877
     - 1.899
     - 1.852
     - 1.8
   * - EA output below its rail at 0111 (mV)
     - 1046
     - 963
     - 1152
     -
   * - Steps over 20 samples (%)
     - 0.221 to 0.276
     - 0.223 to 0.280
     - 0.218 to 0.272
     - 0.15 to 0.35
   * - Untrimmed error at 0000, 20 samples (%)
     - -0.396 to +0.060
     - -0.479 to -0.007
     - -0.286 to +0.157
     -
   * - Trimmed error, mean and 3 sigma (%)
     - -0.237 to +0.233
     - -0.233 to +0.233
     - -0.220 to +0.225
     - -0.25 to 0.25
   * - Samples trimmed to an end code
     - 0 of 20
     - 0 of 20
     - 0 of 20
     -

Every row is met at every corner. At ss_cold the pass device has about 0.37 V across it at code 0111, and the EA output still sits 0.96 V below its rail, so the top code regulates.

The trimmed error is set by the step. Its 3 sigma is 0.90 to 0.94 of the step near code 0000, above the 0.87 of a uniform spread, because the untrimmed errors (sigma 0.12 to 0.14 %) are too narrow beside a step to spread evenly between the codes. The margin to the 0.25 % limit is therefore 0.013 % at tt and 0.017 % at ss_cold. A smaller step would cost the downward range, whose margin is 0.052 % at ff_hot.

The divider leaves the regulator's other rows at tt as they were on the schematic (`signoff sim signoff/fusrail.toml regulate`, `accuracy` and `stability --corner tt --schematic -j 2`, against the same runs on the previous divider). The output at 1 mA moves by 11 uV in both ranges, the accuracy row's mean less and plus 3 sigma go from -0.492 and +0.261 % to -0.497 and +0.269 %, and every phase margin moves by less than 0.01 deg.

4. Verification
---------------

The trim bench wakes the regulator at code 1000 and walks the codes in value order up to 0111, one every 2 us from 25 us, in one transient, so that each mismatch sample keeps one draw over all codes. The measure reads the codes from the TRIM pins themselves. It withholds every figure unless the regulator is alive at code 0000 (output within 1.5 % of 1.8 V and the bias running), the bias runs at every code, and the EA output at 0111 stays at least 0.1 V below the highest level it reaches during wake-up.

On the schematic core at tt, the bench gives no figure with EN held low (`--at enable=0`, bias not alive at code 1000) nor on a copy with the divider reversed (2.108 V at code 0000), both run with `signoff sim signoff/fusrail.toml trim --corner tt --schematic -j 2 --samples 0`.

The planted fault trim_segments_swapped puts the 2-unit and 4-unit segments on each other's switch. On a patched copy, the trim bench at tt gives steps of -0.787 % (0011 to 0100) and -0.698 % (1011 to 1100), and the trim_step row fails, while both range rows still pass.

The trim rows have not yet been run on the extracted core, whose layout does not yet hold the input stages, nor at the crossings.
