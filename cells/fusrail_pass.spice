* ------------------------------------------------------------------------------
* fusrail_pass.spice  PMOS pass device
* ------------------------------------------------------------------------------

.subckt fusrail_pass VIN GATE VOUT VSS

* 400 fingers of 10 um, 50 times the mirror diode
* five instances, because the kit's model bins stop at 1010 um of width
xpass1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
xpass2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
xpass3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
xpass4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
xpass5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4

.ends fusrail_pass
