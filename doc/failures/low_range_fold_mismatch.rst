Low-range output spread from the fold sources
=============================================

1. Symptom
----------

With 20 mismatch samples at tt the low range's untrimmed output had a sigma of 9.1 mV at no load and 9.3 mV at 1 mA, against 2.7 mV in high range, so its 3-sigma spread reached 1.8365 V at no load against 1.827 V (`signoff sim signoff/fusrail.toml regulate --corner tt --schematic --samples 20`).

2. Cause
--------

The samples were rerun by hand with mult = 1e12 on one group of devices at a time, which removes that group's mismatch alone. The low-range fold sources (xfolda0 and xfoldb0, 44 um² each) gave about 5.6 mV and the NMOS mirror (xmba and xmbb, 100 um²) about 3.9 mV of the 6.9 mV of that draw. Each fold source must carry more than the whole tail, nearly three times a pair device's current, so its threshold mismatch reaches the input multiplied by the ratio of its transconductance to the pair's. The pair, the replica, the gain string, the bias and the buffer each gave under 1 mV.

3. Fix
------

The fold sources are 52 um by 4 um and the mirror devices 100 um by 4 um, four times their area at the W/L that keeps the fold current above the tail (1.38 times at worst, at ff_hot). The sigma at no load and 1 mA is now 4.9 and 5.1 mV at tt, 5.7 and 5.9 mV at ss_cold and 4.3 and 4.5 mV at ff_hot, and the accuracy_low_range row is met at every corner with 1.1 mV of margin at worst (ff_hot, no load, same command at each corner, schematic). The divider's short pieces give most of what remains.
