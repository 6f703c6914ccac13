fusrail accuracy: output error at full load
* ------------------------------------------------------------------------------
* accuracy.sp  output error and EA swing at full load
* ------------------------------------------------------------------------------

.param vdd=2.2 range=1 iload=10m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* full load until 30 us, then half load
vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 pwl(0 {iload} 30u {iload} 30.1u {iload/2})

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(xdut.xopen.eaout) v(loadctl)
tran 10n 45u 0 50n
let imon = -i(vmon)
let eaout = v(xdut.xopen.eaout)
wrdata accuracy.txt v(vout) imon eaout v(loadctl)
.endc
.end
