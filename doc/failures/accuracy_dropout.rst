Accuracy samples out of regulation at 2.2 V
===========================================

1. Symptom
----------

In the accuracy row at 2.2 V and 10 mA, samples 16 and 18 at tt and at ss_cold end with VOUT at 1.63 V and 1.59 V and the EA output at its rail, so their figures are withheld. The same samples regulate at 5 mA. The other 18 samples give a mean error of -0.77 % and a sigma of 0.30 % at tt, so the 3-sigma figure is -1.67 % against -1.5 % (`signoff run signoff/fusrail.toml`, schematic).

2. Cause
--------

In these samples the bias unit current is 22 % and 31 % below typical because of mismatch in the beta multiplier's small devices. The driver's current cap follows the unit current, and at 2.2 V the pass device is at the edge of saturation, so the driver needs 261 uA at 10 mA. The capped driver cannot reach that in these samples. The mean error comes from the EA's swing between half and full load, 164 mV, over A_ea·β, and from the low gain of the EA.

3. Fix
------

The multiplier was redrawn with larger devices and a strong-inversion mirror, and the cap now takes its gate from a stack of its own units and sits in triode at full load (unit_current_mismatch). Every sample regulates at 2.2 V and 10 mA at tt, ss_cold and ff_hot, and the 3-sigma error is -1.12, -1.19 and -0.97 % (`signoff sim signoff/fusrail.toml accuracy --corner tt,ss_cold,ff_hot --schematic --samples 20 --at vdd=2.2`). The mean error still comes from the EA's swing and gain.
