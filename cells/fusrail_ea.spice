* ------------------------------------------------------------------------------
* fusrail_ea.spice  folded-cascode error amplifier, two ranges
* ------------------------------------------------------------------------------

.subckt fusrail_ea VIN VSS INP INN OUT NBIAS PBIAS NCAS PCAS RANGEI ENB

* range select
xrinvp RANGEB RANGEI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn RANGEB RANGEI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Folded cascode
* ==============================================================================

* tail, 3 uA always and 27 uA more in high range
xtail0  TAIL  NBIAS VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6  l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xtail1  TAIL  NBIAS TAILS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=2   ad=15.66 as=15.66 pd=108.58 ps=108.58
* switch drop under 5 mV at 27 uA
xtailsw TAILS RANGEI VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58

* input pair, 200 um2 a side for 0.6 mV of Vth sigma
* W/L of 200 keeps the pair in weak inversion, so TAIL stays above 0.25 V at ss, 0 C
xinp1 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xinp2 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xinn1 FOLDB INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xinn2 FOLDB INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* fold sources, 4.2 uA and 36 uA a side at tt
* Each side must source more than the whole tail, so that neither fold node
* collapses when the pair is steered hard at wake-up. The low-range leg keeps
* at least 1.38 times the tail, at ff, 85 C and 3.0 V where the ratio is least.
* It carries nearly three times the pair's current, so its mismatch reaches the
* input multiplied, and at L = 2 it set most of the low range's output sigma.
* It is drawn at 208 um2, W/L = 13 at L = 4, for half the threshold sigma.
xfolda0  FOLDA  PBIAS  VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=52  l=4   ad=15.08 as=15.08 pd=104.58 ps=104.58
xfolda1  FOLDA  PBIAS  FOLDAS VIN sky130_fd_pr__pfet_g5v0d10v5 w=218 l=2   ad=63.22 as=63.22 pd=436.58 ps=436.58
xfoldasw FOLDAS RANGEB VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
xfoldb0  FOLDB  PBIAS  VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=52  l=4   ad=15.08 as=15.08 pd=104.58 ps=104.58
xfoldb1  FOLDB  PBIAS  FOLDBS VIN sky130_fd_pr__pfet_g5v0d10v5 w=218 l=2   ad=63.22 as=63.22 pd=436.58 ps=436.58
xfoldbsw FOLDBS RANGEB VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58

* cascodes, the W/L that PCAS and NCAS assume, at L = 0.5 for half the drain area
* Their drains load OUT, whose pole sits near the low-range crossover at 1 mA.
xcasa MIRIN PCAS FOLDA VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcasb OUT   PCAS FOLDB VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmca  MIRIN NCAS MIRA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58  ps=50.58
xmcb  OUT   NCAS MIRB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58  ps=50.58

* wide-swing mirror, 400 um2 a side for the same reason
xmba MIRA MIRIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xmbb MIRB MIRIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

* ==============================================================================
* Gain string and driver replicas
* ==============================================================================
* One string of 76 kOhm units runs from OUT to VREP. The high-range replica
* hangs on its tap RMID and the low-range replica on its end, and RANGE
* switches only their feet and sources. A switch inside the string would sit
* near 1.1 V at ss, 0 C and 2.2 V, where a thick-oxide NMOS gated from VIN does
* not turn on, and a separate string per range hangs its idle replica node on
* OUT.

* high range, two units
xrgain0a OUT  RH1  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain0b RH1  RMID VSS sky130_fd_pr__res_high_po w=0.35 l=75

* low range, six units more
xrgain1a RMID RL1  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain1b RL1  RL2  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain1c RL2  RL3  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain1d RL3  RL4  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain1e RL4  RL5  VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgain1f RL5  VREP VSS sky130_fd_pr__res_high_po w=0.35 l=75

* high-range replica on RMID, 1.8 uA
* Three units in series act as one device at L = 1.5, which puts the
* zero-current point near full load.
xreph1   RMID  RMID   REPH1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54  ps=1.54
xreph2   REPH1 RMID   REPH2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54  ps=1.54
xreph3   REPH2 RMID   REPH3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54  ps=1.54
xrephsw  REPH3 RANGEI  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xrepsrc1 RMID  PBIAS  REPHS VIN sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
xrepsw   REPHS RANGEB VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* low-range replica on VREP, 0.21 uA
* At no load the string takes most of the source current, so the replica's
* 1/gm lifts the EA gain to about 40 dB and the no-load output settles in
* tens of microseconds. A fully starved replica would leave OUT at several
* MOhm, and its pole would fall onto the loop crossover.
xrepl     VREP  VREP   REPL  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.55 ad=0.15 as=0.15 pd=1.58 ps=1.58
xreplsw   REPL  RANGEB VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
* four copies of the PBIAS diode in series
xrepsrc0b VREP  PBIAS  REPB  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0c REPB  PBIAS  REPC  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0d REPC  PBIAS  REPD  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0e REPD  PBIAS  REPE  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0s REPE  RANGEI  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Clamps
* ==============================================================================

* low-range upper clamp
* Two diodes hold OUT near 1.9 V in low range. From the rail the slow
* low-range amplifier answers too late at the end of wake-up, and VOUT then
* overshoots by up to 27 mV, which only the divider current discharges.
xtop1  OUT  OUT    TOPM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2  TOPM TOPM   TOPS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopsw TOPS RANGEB VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable clamp
xclamp OUT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fusrail_ea
