EAOUT wiring of the redrawn core
================================

1. Symptom
----------

The first redraw of the core with the input stages kept the old EA arrangement and carried 31.9 fF of extracted capacitance on EAOUT, against the 30.6 fF that the review of the extracted core had found and the 15 fF that it asks for (build/extracted/fusrail_core.spice from `make pex`, summed over every capacitor on the net).

2. Cause
--------

Three parts added up. The cascodes' eight drain strips lay beside their source strips on full-length metal1, which gave 6.4 fF to FOLDB and 4.6 fF to MIRB. The drains of both cascode rows met on stubs that crossed the whole channel between them, past twelve tracks. The clamps and the gain string's end sat on a second channel, 20 um of track away from the cascodes.

3. Fix
------

The cascodes take contact metal1 only where their stubs land, and the NMOS cascodes are drawn in two fingers a unit. EAOUT has a track at each side of the channel between the cascode rows, joined by its trunk, which is the innermost of the west trunks, and its tracks lie beside nets that end before EAOUT's span begins. The clamps sit left of the NMOS cascodes and the gain string starts at the left edge. EAOUT now carries 19.1 fF (same command), of which 3.4 fF is to FOLDB, and the EA's first pole is 0.965 MHz at worst (`signoff run signoff/fusrail_core.toml`). The 15 fF is not reached. Drawn alone by the kit's generator and extracted in Magic, a PMOS cascode unit puts about 0.9 fF on each drain strip, to its sources, its gates and its well, so about 5.6 fF of the net lies inside the six drain strips. The 29 um of trunk from the cascodes up to the gain string's end adds about 2.2 fF to the substrate, from its perimeter.
