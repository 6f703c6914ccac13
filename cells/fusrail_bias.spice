* ------------------------------------------------------------------------------
* fusrail_bias.spice  beta-multiplier bias with enable-driven kick
* ------------------------------------------------------------------------------

.subckt fusrail_bias VIN VSS ENI ENB NBIAS PBIAS NCAS PCAS

* ==============================================================================
* Beta multiplier, 1 uA unit
* ==============================================================================

* NBIAS diode, 100 um2 so that a copy of it matches within about 1 %
xn1  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair side, eight units of W/L = 1 at 0.06 uA each
xn2a PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2b PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2c PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2d PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2e PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2f PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2g PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2h PMIR NBIAS RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 237.8 kOhm at tt, about 0.12 V at 0.5 uA
xrs RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=238

* PMOS mirror at 1:2 on a node of its own, W/L = 0.25 so that its ratio holds
xp1  PMIR  PMIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2a NBIAS PMIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2b NBIAS PMIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ==============================================================================
* PBIAS and cascode gate voltages
* ==============================================================================

* PBIAS diode, at the fold sources' length and density
xpb  PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58
* W = 9.6 puts the fold sources back at their first-cut current at tt
xnpb PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.6 l=10 ad=2.78 as=2.78 pd=19.78 ps=19.78

* NCAS, the diode at the cascodes' density over a long triode device, 0.5 uA
xncsrc NCAS PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58
xnctop NCAS NCAS  NCS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xncbot NCS  NCAS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58

* PCAS, the same on the PMOS side
xpcsnk PCAS NBIAS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpctop PCAS PCAS  PCS  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xpcbot PCS  PCAS  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8  ad=0.58 as=0.58 pd=4.58  ps=4.58

* ==============================================================================
* Start-up kick
* ==============================================================================

* level sense
* The copy sinks about 3.7 units, so it wins over the pull-up once the bias is
* past 10 to 50 % of its current, even at ff, 0 C and 3.0 V where the pull-up
* is strongest.
xinjpu  SNS ENB     VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xinjsns SNS NBIAS   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
xinjoff SNS ENB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58  ps=1.58

* injectors
* NBIAS is driven by a follower, which cannot lift it past the level where the
* sense takes SNS down, so the unit current rises without overshoot. The pulls
* on PMIR and PBIAS are kept weak for the same reason.
xinj   VIN   SNS NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xinjpm PMIR  SNS VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinjpb PBIAS SNS VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* PBIAS pull at start-up
* ==============================================================================
* xnpb alone takes 1.5 to 2 us to bring PBIAS down across the fold sources'
* 4 pF, while the tail conducts at once, so the fold nodes collapse and then
* throw the EA output to its clamp, which overshoots a wake-up from a charged
* output. A pull of about ten units holds PBIAS down until a copy of the fold
* sources conducts, some 0.1 V short of PBIAS's own level.

* ready sense, a half-size copy of the PBIAS diode against 0.02 units
xpbsns  PBRDY  PBIAS VIN    VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xpbsnk  PBRDY  NBIAS VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
xpboff  PBRDY  ENB   VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* pull, cut off by the sense once PBIAS is near its level
xpbsw   PBPULL PBRDY PBIAS  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpbpull PBPULL NBIAS VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=10   l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58

* ==============================================================================
* Disable
* ==============================================================================

xoffn  NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffnc NCAS  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpm PMIR  ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp  PBIAS ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffpc PCAS  ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fusrail_bias
