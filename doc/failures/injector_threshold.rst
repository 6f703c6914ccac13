Injector threshold over the corners
===================================

1. Symptom
----------

With the sense device at W = 3 um, L = 2 um, about 1.4 units, the injector never turned off at ff, 0 C and 3.0 V. A scratch probe showed the sense node held at 0.77 V, with the pulls on the mirror node and PBIAS partly on, and the bias_start figure there was 26.4 us (`signoff sim benches/crossings.toml bias_start --corner ff_cold --schematic --at en_rise=1e-8`). With the sense at 3.7 units and the pair side drawn as eight units of 100 um², the start took 1.95 us at ss_cold and 2.57 us at ss, 85 C and 2.2 V.

2. Cause
--------

The pull-up is one long PMOS with its gate on ENB, so its current follows the input. Over the corners it runs from 0.40 to 1.83 times the unit current, lowest at ss_hot and highest at ff_cold, estimated from the block's supply current (`signoff sim benches/crossings.toml bias_block --corner ss_hot,ff_cold --schematic`). A sense of 1.4 units cannot beat it at ff_cold. A sense of 3.7 units lets go at 10 to 50 % of the final current, and from there the multiplier's own approach was slow with 800 um² of pair gates on NBIAS.

3. Fix
------

The sense stays at 3.7 units, and the pair side is eight units of W = 5 um, L = 5 um, 200 um² in all, which cuts the gate load on NBIAS by 40 %. The start now takes at most 0.60 us at tt and ss_cold, 1.39 us at ff_hot and 1.60 us at ss_hot (`signoff sim benches/crossings.toml bias_start --corner tt,ss_cold,ff_hot,ss_hot --schematic`).
