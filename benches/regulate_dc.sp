fusrail regulate_dc: output at its operating point
* ------------------------------------------------------------------------------
* regulate_dc.sp  regulated output at the operating point
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=0 esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* A transient at no load is still settling after hundreds of microseconds,
* because the loop's crossover there lies near 1 kHz, so the output is read at
* the operating point. The measure withholds it unless the bias is alive.
.control
op
echo "vout = $&v(vout)" > regulate_dc.op
let imon = -i(vmon)
echo "ibias = $&imon" >> regulate_dc.op
.endc
.end
