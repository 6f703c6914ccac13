fusrail bias_start: bias start-up after enable or input
* ------------------------------------------------------------------------------
* bias_start.sp  bias start-up for enable and input edges
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02 enable=1 en_rise=10n start_case=0
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* Case 0 raises EN at 1 us, case 1 ties EN to an input that ramps from 1 us,
* case 2 drops EN for 100 ns at 25 us and raises it again.
.param supply_start={start_case == 1 ? 0 : 1} supply_tr={en_rise}
.param t_low={start_case == 2 ? 25u : 1}
vpulse   enpulse 0 pwl(0 0 1u 0 {1u+en_rise} {enable*vdd} {t_low} {enable*vdd} {t_low+en_rise} 0 {t_low+en_rise+100n} 0 {t_low+2*en_rise+100n} {enable*vdd})
bensrc   ensrc   0 v = {start_case == 1} ? v(vin) * {enable} : v(enpulse)
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Gear integration, because the trapezoidal rule leaves the monitor's gate
* charge ringing from step to step at ff, 0 C and 3.0 V, which reads as a
* unit current still 2 % off its final value tens of microseconds later.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(ensrc)
tran 10n 65u
let imon = -i(vmon)
wrdata bias_start.txt v(vout) imon v(ensrc)
.endc
.end
