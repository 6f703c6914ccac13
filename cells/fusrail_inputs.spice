* ------------------------------------------------------------------------------
* fusrail_inputs.spice  1.8 V logic input stages
* ------------------------------------------------------------------------------

.subckt fusrail_inputs VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 PBIAS ENI ENB RANGEI SHORT1 SHORT2 SHORT4 SHORT8

* ==============================================================================
* EN
* ==============================================================================
* A VIN inverter cannot read a 1.8 V high, so each pin gates an NMOS into a
* weak pull-up. EN's pull-ups have their gates on VSS and ENI, because the
* stage must switch before the bias runs and must not follow PBIAS while the
* injector pulls it down. Switches and inverters are at L = 1 um, the
* shortest length at which a grouped unit of the layout has room for its gate
* stub between its contacts.

* input, W/L = 1 so that it carries about 50 times its pull-up at 1.2 V
xenin  ENX    EN    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

* hold pull-up, one PMOS of L = 80 um, 180 nA at tt
xenpu1 ENX    VSS   ENP1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xenpu2 ENP1   VSS   ENP2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xenpu3 ENP2   VSS   ENP3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42
xenpu4 ENP3   VSS   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42  ps=1.42

* hysteresis pull-up, eight times the hold one, on only while disabled
* The input must sink nine times the hold current to enable the regulator and
* only the hold current to keep it enabled, which puts the levels 140 to
* 190 mV apart.
xenhy  ENX    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ENI and ENB drive every enable gate of the macro
xeni1p ENI    ENX   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xeni1n ENI    ENX   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xenb1p ENB    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xenb1n ENB    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58

* ==============================================================================
* RANGE and TRIM
* ==============================================================================
* Each stage's NMOS is in series with one on ENI, so that a high pin draws
* nothing while disabled, and its node is held at VIN then. The pull-ups copy
* PBIAS at W/L = 0.07, which is about 65 nA at tt, because the narrow device
* carries nearly twice its ratio. The inputs are at L = 3 um to centre the
* level between 0.5 and 1.2 V.

xrgin  RGX    RANGE RGS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=3  ad=0.29 as=0.29 pd=2.58  ps=2.58
xrgen  RGS    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xrgpu  RGX    PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42  ps=1.42
xrgoff RGX    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42
xrgp   RANGEI RGX   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xrgn   RANGEI RGX   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

xt0in  T0X    TRIM0 T0S  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=3  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt0en  T0S    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt0pu  T0X    PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt0off T0X    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt0p   SHORT1 T0X   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt0n   SHORT1 T0X   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

xt1in  T1X    TRIM1 T1S  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=3  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt1en  T1S    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt1pu  T1X    PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt1off T1X    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt1p   SHORT2 T1X   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt1n   SHORT2 T1X   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

xt2in  T2X    TRIM2 T2S  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=3  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt2en  T2S    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt2pu  T2X    PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt2off T2X    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt2p   SHORT4 T2X   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt2n   SHORT4 T2X   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

* SHORT8 is high while TRIM3 is low and the regulator is enabled
xt3in  T3X    TRIM3 T3S  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=3  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt3en  T3S    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58
xt3pu  T3X    PBIAS VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt3off T3X    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42  ps=1.42
xt3ap  T3N    T3X   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt3bp  T3N    ENI   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt3an  T3N    T3X   T3M  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt3bn  T3M    ENI   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt3p   SHORT8 T3N   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
xt3n   SHORT8 T3N   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends fusrail_inputs
