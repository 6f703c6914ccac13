fusrail supply_ramp: input ramped from 0 over 1 ms with EN tied to it
* ------------------------------------------------------------------------------
* supply_ramp.sp  slow input ramp with EN tied to VIN
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* input from 0 over 1 ms
.param supply_start=0 supply_t0=1u supply_tr=1m

* EN tied to VIN, through the pin's 1 kOhm
vensrc   ensrc   vin 0
vloadctl loadctl 0   {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon)
tran 100n 1.1m
let imon = -i(vmon)
wrdata supply_ramp.txt v(vout) imon
.endc
.end
