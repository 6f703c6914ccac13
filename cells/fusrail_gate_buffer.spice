* ------------------------------------------------------------------------------
* fusrail_gate_buffer.spice  current-mode driver into the 1:50 mirror
* ------------------------------------------------------------------------------

.subckt fusrail_gate_buffer VIN VSS IN GATE ENI NBIAS

* mirror diode, one fiftieth of the pass device in the same fingers
xdiode GATE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* driver, 0.3 V of overdrive at 200 uA
xdriver GATE IN CAPD VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* ==============================================================================
* Start-up current cap
* ==============================================================================

* cap, 947 times the stack's W/L, in triode at full load
xcap CAPD CAPG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=142 l=1.2 nf=10 ad=41.18 as=41.18 pd=289.8 ps=289.8

* cap gate, eight units of the cap's length in series for W/L = 1/8
xstk1 CAPG CAPG STK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk2 STK1 CAPG STK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk3 STK2 CAPG STK3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk4 STK3 CAPG STK4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk5 STK4 CAPG STK5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk6 STK5 CAPG STK6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk7 STK6 CAPG STK7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xstk8 STK7 CAPG VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98

* cap gate current
* half a unit from NBIAS, folded by a long PMOS pair at W/L = 0.25
xcapn CAPP NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcapp CAPP CAPP  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcapm CAPG CAPP  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold on the cap gate
* The cap's gate-drain capacitance couples the step at CAPD into CAPG when the
* driver turns hard on, which the stack's half unit cannot pull back for about
* 1 us. After a short EN-low pulse under load that kick doubled the start-up
* current, so 0.4 pF of MIM holds it.
xhold CAPG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* off state
xoff GATE ENI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends fusrail_gate_buffer
