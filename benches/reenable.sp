fusrail reenable: output peak after a short enable-low pulse under load
* ------------------------------------------------------------------------------
* reenable.sp  enable-low pulse under load, then re-enable
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=10m esr=0.02 enable=1 t_off=2u
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* EN rises at 1 us, falls at 40 us for t_off, then rises again.
.param t_drop=40u
vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd} {t_drop} {enable*vdd} {t_drop+10n} 0 {t_drop+10n+t_off} 0 {t_drop+20n+t_off} {enable*vdd})
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(en) i(vin_meter)
tran 5n 65u
let imon = -i(vmon)
wrdata reenable.txt v(vout) imon v(en) i(vin_meter)
.endc
.end
