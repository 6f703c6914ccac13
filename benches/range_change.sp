fusrail range_change: RANGE flipped under 1 mA
* ------------------------------------------------------------------------------
* range_change.sp  output while RANGE flips under load
* ------------------------------------------------------------------------------

.param vdd=2.5 range=0 iload=1m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* RANGE flips at 40 us, after the wake-up has settled
.param range_t=40u

vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(range)
tran 5n 70u
let imon = -i(vmon)
wrdata range_change.txt v(vout) imon v(range)
.endc
.end
