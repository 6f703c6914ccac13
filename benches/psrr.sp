fusrail psrr: supply rejection at 10 mA
* ------------------------------------------------------------------------------
* psrr.sp  supply rejection at full load
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=10m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc
.param supply_ac=1

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
echo "vout = $&v(vout)" > psrr.op
let imon = -i(vmon)
echo "ibias = $&imon" >> psrr.op

* transfer from the VIN pin, past the board's own filter
ac dec 20 1 10meg
let h = v(vout) / v(vin)
set wr_singlescale
set wr_vecnames
wrdata psrr.txt real(h) imag(h)
.endc
.end
