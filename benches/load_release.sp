fusrail load_release: load released from 10 to 0.1 mA in 1 us
* ------------------------------------------------------------------------------
* load_release.sp  load release from 10 to 0.1 mA in 1 us
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=10m esr=0.02 enable=1 light_load=0.1m
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 pwl(0 {iload} 40u {iload} 41u {light_load})

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(loadctl)
tran 10n 100u
let imon = -i(vmon)
wrdata load_release.txt v(vout) imon v(loadctl)
.endc
.end
