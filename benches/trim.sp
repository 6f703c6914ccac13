fusrail trim: output over the 16 trim codes at full load
* ------------------------------------------------------------------------------
* trim.sp  output at every trim code, 2.2 V and 10 mA
* ------------------------------------------------------------------------------

.param vdd=2.2 range=1 iload=10m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* walk from code 1000 up through the values to 0111
* The regulator wakes at 1000, the lowest output, and is settled by 16 us at
* ss_cold. One step settles to within 0.2 % of itself by 1.5 us at 10 mA at
* every corner, hence the 2 us dwell. The run ends with the dwell of 0111, at
* trim_t0 plus 15 dwells.
.param trim_code=8 trim_t0=25u trim_dwell=2u

vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(xdut.xopen.eaout) v(trim0) v(trim1) v(trim2) v(trim3)
tran 10n 55u 0 20n
let imon = -i(vmon)
let eaout = v(xdut.xopen.eaout)
wrdata trim.txt v(vout) imon eaout v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
