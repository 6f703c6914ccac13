Overshoot at a wake-up from a charged output
============================================

1. Symptom
----------

Between bursts EN is low with the front end off, and the output droops only by the divider's 5 uA, about 95 to 105 mV in 2 ms. When EN rose again the output overshot its level before the gap. In the wake_gap bench (output regulated, EN and the load off for 2 ms, both back together), the extracted core in low range at no load peaked at 1.8296 V at tt and 1.8871 V at ff_hot, against 1.8046 and 1.8087 V before the gap, and was still outside 1 % of that level 100 us after EN, so the bench withheld its wake-up time. At full load in low range ff_hot peaked at 1.8833 V and took 9.94 us to come within 1 %. Gaps of 0.3 ms, with 13 to 16 mV of droop, met the band throughout (`signoff sim signoff/fusrail.toml wake_gap --corner tt,ff_hot --at range=0,1 --at load_share=0,1 --at t_gap=3e-4,2e-3`, extracted core). The wake-up benches start from 0 V and the reenable bench holds EN low for 2 us at most under 10 mA, so none of them saw it.

2. Cause
--------

The waveforms at ff_hot, low range, no load, show the EA out of its working state for about 2 us after EN. The bias brings NBIAS up within 0.1 us, so the tail draws its current at once, but PBIAS falls only as fast as xnpb's one unit discharges the 4 pF of the fold sources' gates, which takes 1.5 to 2 us. Until then the fold sources are off, both fold nodes collapse onto the tail, and NCAS, which copies PBIAS, stays low. When the fold sources come on, both fold nodes rise to near VIN and the EA output is thrown to its clamp, 1.6 V, whatever FB says. The driver then runs at its start-up current, 35 to 38 mA, which closes a 100 mV gap in about 0.3 us, less than the EA, still settling, needs to come back. The low-range loop cannot sink, so only the divider removes the excess.

From 0 V the same start-up delay costs only time, because the output needs several microseconds at the start-up current, and the EA has settled long before the output nears its level.

The time step matters here. With the step limited only to 5 us, a 10 ms gap at ff, 0 C and 3.0 V showed a 1.3 % overshoot on the schematic with the fix below, which a step near 25 ns did not, so the bench holds the step near 25 ns from EN's rise on.

3. Fix
------

The bias pulls PBIAS down with about ten units while a half-size copy of the PBIAS diode carries less than 0.02 units, and lets go about 0.1 V short of PBIAS's own level (five devices, xpbsns, xpbsnk, xpboff, xpbsw and xpbpull). PBIAS then reaches its level within about 0.5 us, the EA is in its working state before the start-up current rises, and the approach is the loop's own. A soft start on the reference was tried first on the schematic, a res_high_po and MIM filter ahead of the INP gates, held at FB while EN was low. With 400 kOhm and 8 pF it met the gap cases at tt and ff_hot, but the wake-up from 0 V grew to 19.0 us at ss_cold. With 200 kOhm the filter had settled before the EA was ready, and ff_hot still peaked at 1.844 V. With 2 pF the fold nodes' swing kicked the filtered reference 46 mV above VREF.

With the fix the wake_after_gap row reads 4.57 us at worst (ss_cold, high range, 10 mA, 2 ms), the output peaks at most 0.47 % above its level before the gap, and the bias_start row moves from 1.20 to 1.14 us at ff_hot (`signoff run signoff/fusrail.toml`, extracted core). Gaps of 1, 5, 10 and 40 ms, the last with the output down to about 0.6 V, both ranges, no load and full load, at tt, ss_cold, ff_hot and the crossings ss, 85 C, 2.2 V, ff, 85 C, 2.2 V and ff, 0 C, 3.0 V came within 1 % in 11.4 us at worst, with a peak at most 0.71 % above the level before the gap (`signoff sim benches/crossings.toml wake_gap --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold --at range=0,1 --at load_share=0,1 --at t_gap=1e-3,5e-3,1e-2,4e-2`, extracted core). The five devices were first placed in the row beside the beta multiplier, which widened the core to 34228 um², so they now sit beside the source resistor, facing down onto the same channel, whose track order keeps the new nets above the lower row's where their stubs meet. The core grew from 29379 to 29729 um², for three tracks in that channel. The quiescent current in low range rises by about 0.02 uA.
