* ------------------------------------------------------------------------------
* fusrail_ea.spice  folded-cascode error amplifier, two ranges
* ------------------------------------------------------------------------------

.subckt fusrail_ea VIN VSS INP INN OUT NBIAS PBIAS NCAS PCAS RANGE ENB

* range select
xrinvp RANGEB RANGE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrinvn RANGEB RANGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tail, 3 uA always and 27 uA more in high range
xtail0  TAIL  NBIAS VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6  l=2 ad=1.74  as=1.74  pd=12.6 ps=12.6
xtail1  TAIL  NBIAS TAILS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=2 ad=15.66 as=15.66 pd=108.6 ps=108.6
* switch drop under 5 mV at 27 uA
xtailsw TAILS RANGE VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair, 200 um2 a side for 0.6 mV of Vth sigma
* W/L of 200 keeps the pair in weak inversion, so TAIL stays above 0.25 V at ss, 0 C
xinp1 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xinp2 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xinn1 FOLDB INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xinn2 FOLDB INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* fold sources, 6 uA and 54 uA more a side when copied at the reference's Vsd
* At their own 0.23 V of Vsd they give about a quarter less, 4.5 uA and 37 uA.
* Each side must still source more than the whole tail, so that neither fold
* node collapses when the pair is steered hard at wake-up.
xfolda0  FOLDA  PBIAS VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=24  l=2   ad=6.96  as=6.96  pd=48.58 ps=48.58
xfolda1  FOLDA  PBIAS FOLDAS VIN sky130_fd_pr__pfet_g5v0d10v5 w=216 l=2   ad=62.64 as=62.64 pd=432.58 ps=432.58
xfoldasw FOLDAS RANGEB VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=5.8   as=5.8   pd=40.6  ps=40.6
xfoldb0  FOLDB  PBIAS VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=24  l=2   ad=6.96  as=6.96  pd=48.58 ps=48.58
xfoldb1  FOLDB  PBIAS FOLDBS VIN sky130_fd_pr__pfet_g5v0d10v5 w=216 l=2   ad=62.64 as=62.64 pd=432.58 ps=432.58
xfoldbsw FOLDBS RANGEB VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 ad=5.8   as=5.8   pd=40.6  ps=40.6

* PMOS cascodes, about 24 uA a branch in high range
xcasa MIRIN PCAS FOLDA VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xcasb OUT   PCAS FOLDB VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* wide-swing NMOS mirror
xmca MIRIN NCAS MIRA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmcb OUT   NCAS MIRB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmba MIRA  MIRIN VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmbb MIRB  MIRIN VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6

* gain resistors to the driver replicas
* Each range has its own string and replica, and RANGE switches the replica's
* foot at VSS. A switch inside the string sits near 1.1 V at ss, 0 C and 2.2 V,
* where a thick-oxide NMOS gated from VIN does not turn on.

* low range, eight 76 kOhm units
xrgainl1 OUT  RL1   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl2 RL1  RL2   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl3 RL2  RL3   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl4 RL3  RL4   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl5 RL4  RL5   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl6 RL5  RL6   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl7 RL6  RL7   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainl8 RL7  VREPL VSS sky130_fd_pr__res_high_po w=0.35 l=75

* high range, three units
xrgainh1 OUT  RH1   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainh2 RH1  RH2   VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrgainh3 RH2  VREP  VSS sky130_fd_pr__res_high_po w=0.35 l=75

* Replica units are 1/50 of the driver, stacked two in low range and three in
* high range. The narrow unit runs at about twice its ratio and the driver sits
* on the cap's drop, so a single unit put the zero-current point near a fifth of
* full load. The stacks bring it to between half and full load.

* low-range replica, 0.17 uA
xrepl1    VREPL VREPL REPL1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54
xrepl2    REPL1 VREPL REPL2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54
xreplsw   REPL2 RANGEB VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five copies of the PBIAS diode in series, since a narrow device runs at twice its ratio
xrepsrc0a VREPL PBIAS REPLA VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0b REPLA PBIAS REPLB VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0c REPLB PBIAS REPLC VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0d REPLC PBIAS REPLD VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0e REPLD PBIAS REPLE VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepsrc0s REPLE RANGE VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-range replica on VREP, 1.9 uA
xreph1    VREP  VREP  REPH1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54
xreph2    REPH1 VREP  REPH2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54
xreph3    REPH2 VREP  REPH3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54
xrephsw   REPH3 RANGE VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepsrc1  VREP  PBIAS REPHS VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2  ad=2.9  as=2.9  pd=20.58 ps=20.58
xrepsw    REPHS RANGEB VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* low-range upper clamp
* Two diodes hold OUT near 1.9 V in low range. From the rail the slow
* low-range amplifier answers too late at the end of wake-up, and VOUT then
* overshoots by up to 45 mV, which only the divider current discharges.
xtop1  OUT  OUT    TOPM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop2  TOPM TOPM   TOPS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopsw TOPS RANGEB VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable clamp
xclamp OUT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fusrail_ea
