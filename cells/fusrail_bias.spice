* ------------------------------------------------------------------------------
* fusrail_bias.spice  beta-multiplier bias with enable kick
* ------------------------------------------------------------------------------

.subckt fusrail_bias VIN VSS EN ENB NBIAS PBIAS NCAS PCAS

* enable inverter
xenp ENB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Beta multiplier, 1 uA unit
* ==============================================================================

* 1:4 pair, the 4 as four separate devices so that each draws its own mismatch
xn1  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a PBIAS NBIAS RS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b PBIAS NBIAS RS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c PBIAS NBIAS RS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d PBIAS NBIAS RS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source resistor sets the unit, dVgs of the 1:4 pair over R
xrs RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150

* PMOS mirror, L = 2 to keep the VIN dependence down
xp1 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 NBIAS PBIAS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Cascode gate voltages, 0.5 uA each
* ==============================================================================

* NCAS, the diode at the cascodes' density over a long triode device
xncsrc NCAS PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnctop NCAS NCAS  NCS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncbot NCS  NCAS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PCAS, the same on the PMOS side
xpcsnk PCAS NBIAS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpctop PCAS PCAS  PCS  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcbot PCS  PCAS  VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Start-up
* ==============================================================================

* one-shot delay, about 0.3 us
xrdly EN  DLY VSS sky130_fd_pr__res_high_po w=0.35 l=460
xcdly DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The delay node is cleared hard when EN falls, so that a short low pulse rearms the kick.
xdlyclr DLY ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdlyp DLYB DLY VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyn DLYB DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* kick, about 15 uA out of PBIAS while EN is high and DLY still low
* kept weak because PBIAS also drives 330 um of EA fold sources
xkick1 PBIAS EN   KICKS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2 KICKS DLYB VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.15 as=0.15 pd=1.58 ps=1.58

* level-sensitive injector
* SNS rises while twice the unit current is below the pull-up's, and then pulls PBIAS down
xinjsns SNS   NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xinjpu  SNS   ENB   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinjoff SNS   ENB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinj    PBIAS SNS   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Disable
* ==============================================================================

xoffn  NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffnc NCAS  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp  PBIAS EN  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffpc PCAS  EN  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fusrail_bias
