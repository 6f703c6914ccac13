fusrail fit dc: regulated output and input current at no load, a tenth of full load and full load
* ------------------------------------------------------------------------------
* fit_dc.sp  operating points of the closed regulator
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=0 esr=0.02 enable=1 load_scale=1
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload*load_scale}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Each point names the plot it was read from, so that a point whose op failed
* and left the previous plot current is caught by the fit.
.control
set num_threads=1

* low range
alterparam range=0
alterparam iload=0
reset
op
echo "point lo_none $curplot" > dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt
alterparam iload=0.1m
reset
op
echo "point lo_tenth $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt
alterparam iload=1m
reset
op
echo "point lo_full $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt

* high range
alterparam range=1
alterparam iload=0
reset
op
echo "point hi_none $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt
alterparam iload=1m
reset
op
echo "point hi_tenth $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt
alterparam iload=10m
reset
op
echo "point hi_full $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt

* enable low
alterparam iload=0
alterparam enable=0
reset
op
echo "point off $curplot" >> dc.txt
print v(vout) v(vin) i(vin_meter) i(vmon) >> dc.txt
.endc
.end
