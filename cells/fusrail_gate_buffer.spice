* ------------------------------------------------------------------------------
* fusrail_gate_buffer.spice  current-mode driver into the 1:50 mirror
* ------------------------------------------------------------------------------

.subckt fusrail_gate_buffer VIN VSS IN GATE EN NBIAS

* mirror diode, one fiftieth of the pass device in the same fingers
xdiode GATE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* driver, 0.3 V of overdrive at 200 uA
xdriver GATE IN CAPD VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* start-up current cap
* the cap sits in triode at full load and saturates only when the EA output is at its rail
xcap CAPD CAPG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=20 ad=174 as=174 pd=1211.6 ps=1211.6

* cap bias, 1 uA from NBIAS folded to the cap's length
xcapn  CAPP  NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapp  CAPP  CAPP  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcapm  CAPG  CAPP  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcapd  CAPG  CAPG  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state
xoff GATE EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends fusrail_gate_buffer
