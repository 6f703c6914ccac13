fusrail line_step: input stepped from 2.2 to 3.0 V and back under 10 mA
* ------------------------------------------------------------------------------
* line_step.sp  input steps between 2.2 and 3.0 V under 10 mA
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=10m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* The input steps between the same levels at every corner, whatever the
* corner's own input.
.param supply_level=2.2 supply_step=3.0 supply_tr=1u supply_t1=40u supply_t2=70u

* EN follows the input, because a static EN at the lower level would leave the
* bias's VIN-side switches half on once the input is up.
vengate  engate  0 pwl(0 0 1u 0 {1u+10n} {enable})
bensrc   ensrc   0 v = v(vin) * v(engate)
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(vin)
tran 10n 100u
let imon = -i(vmon)
wrdata line_step.txt v(vout) imon v(vin)
.endc
.end
