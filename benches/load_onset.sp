fusrail load_onset: load step from 0 to 10 mA in 1 us
* ------------------------------------------------------------------------------
* load_onset.sp  load step from no load to 10 mA in 1 us
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=0 esr=0.02 enable=1 step_load=10m
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 pwl(0 {iload} 40u {iload} 41u {step_load})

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
wrdata load_onset.txt v(vout) imon v(loadctl)
.endc
.end
