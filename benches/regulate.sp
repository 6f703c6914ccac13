fusrail regulate: output at 1 mA after wake-up
* ------------------------------------------------------------------------------
* regulate.sp  regulated output at 1 mA
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc  ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(en) v(xdut.xopen.eaout) i(vin_meter)
tran 10n 40u 0 50n
let imon = -i(vmon)
wrdata regulate.txt v(vout) imon
.endc
.end
