* ------------------------------------------------------------------------------
* fusrail_power_good.spice  power-good comparator with steered hysteresis
* ------------------------------------------------------------------------------

.subckt fusrail_power_good VIN VSS ENI ENB NBIAS VREF PGRISE PGFALL VOUT PG

* ==============================================================================
* Input pairs
* ==============================================================================
* One pair compares VREF with PGRISE while PG is low and the other VREF with
* PGFALL while PG is high. PG switches their tails below the common sources,
* where the switches have nearly the whole input as gate drive, so no switch
* sits at a tap.

* 64 um2 a device for 1.5 mV of pair sigma, at L = 8 for a small overlap
* capacitance from the drains into the taps
xrefr DREF VREFC  TAILR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrise DTAP PGRISE TAILR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreff DREF VREFC  TAILF VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfall DTAP PGFALL TAILF VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails, half a unit each from NBIAS
* The switches sit on the tails' drains. On their sources, the step as a
* switch closes would reach NBIAS through the tails' gates and dip it by about
* 6 mV at every PG edge.
xtailr FOOTR NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtailf FOOTF NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* keep-alive, a twentieth of the tail in the pair that is switched off
* An idle common source left to float rises 0.4 V above its working level,
* and pulling it back down at a PG edge kicks the taps and VREF.
xkeepr TAILR NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkeepf TAILF NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tail switches, GR on while PG is low and GF while it is high
xswr TAILR GR FOOTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswf TAILF GF FOOTF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads
* Both drains stay within a few tens of mV of their working level, so the
* output's swing never reaches the taps through the input devices' overlap.
xmref DREF DREF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtap DTAP DTAP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floors, a twentieth of the tail in each load
* With the tap far below VREF at wake-up, DTAP would otherwise rest at VIN
* and take 0.35 us to come down once the tap arrives. Equal floors on both
* sides leave the decision where it was.
xfloorr DREF NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfloort DTAP NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Bias filter
* ==============================================================================
* The block's gates hang on NBIASF, behind 100 kOhm. At a PG edge the switch
* drivers and tails step by volts, and their gate capacitance kicked the shared
* NBIAS by 3 mV within a nanosecond, which the bias monitor and every other
* copy of the unit current saw. The resistor carries no DC current. A MIM
* capacitor on NBIASF was tried and left out, because the bias must charge it
* at start-up, which cost 0.3 us at ss, 85 C and 2.2 V.

xrnb NBIAS NBIASF VSS sky130_fd_pr__res_high_po w=0.35 l=100

* ==============================================================================
* Reference filter
* ==============================================================================
* A newly selected pair pulls its common source down within tens of ns, which
* couples through the VREF devices' gates. The charge lands on the MIM
* capacitor and returns to the pin through 200 kOhm over 0.4 us.

xrref VREF  VREFC VSS sky130_fd_pr__res_high_po w=0.35 l=205
xcref VREFC VSS   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ==============================================================================
* Decision node
* ==============================================================================
* DEC compares a copy of the tap side's current with a copy of the reference
* side's, so it is the only node that swings.

xcopyt DEC  DTAP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopyr REFM DREF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmd REFM REFM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefmo DEC  REFM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58

* long devices, because DEC crosses the threshold slowly
xdecp PGB DEC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdecn PGB DEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

xpgip PGI PGB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgin PGI PGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch drivers, fast on and slow off
* The old pair conducts until the new pair's tail has settled. Each driver's
* pull-down is starved to 0.05 uA from NBIAS, which holds the old switch on
* for about 0.2 us.
xgrp GR  PGI   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgrn GR  PGI   GRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgrs GRS NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=10  ad=0.15 as=0.15 pd=1.58 ps=1.58
xgfp GF  PGB   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgfn GF  PGB   GFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgfs GFS NBIASF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=10  ad=0.15 as=0.15 pd=1.58 ps=1.58

* ==============================================================================
* Output
* ==============================================================================
* The pull-up's source and well are on VOUT, so PG swings from VSS to VOUT and
* cannot rise while VOUT is down. It is kept narrow, because the charge of
* PG's load is drawn from the output's on-chip capacitance within the edge.

xpgp PG PGB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgn PG PGB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Disable
* ==============================================================================
* DTAP at VIN keeps the tap-side copy off while the bias is down, so DEC
* starts low and PG low when EN rises.

xoffd DTAP ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc DEC  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffo PG   ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fusrail_power_good
