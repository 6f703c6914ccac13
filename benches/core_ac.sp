fusrail core_ac: EA gain and pole of the core into the buffer input
* ------------------------------------------------------------------------------
* core_ac.sp  core alone, EA gain and pole into the driver gate
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 enable=1
.include cells/fusrail_core.spice
.include benches/supply.inc

vensrc ensrc 0 {enable*vdd}

* FB at VREF's level, AC-driven through the divider's own 80 kOhm
vfbsrc fbsrc 0 1.2 ac 1
rfbsrc fbsrc fb  80k

xcore vin 0 en range trim0 trim1 trim2 trim3 vref fb eaout nbias eni enb short1 short2 short4 short8 fusrail_core

* load, the top level's wire estimate into the driver's gate
reaout eaout  eaload 20
ceaout eaload 0      30f
vdrain drain  0      1.0

* enable and trim lines, into the wire estimates of the top level
ceni    eni    0      10f
cenb    enb    0      10f
cshort1 short1 0      10f
cshort2 short2 0      10f
cshort4 short4 0      10f
cshort8 short8 0      10f
xdriver drain eaload 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
let imon = -i(vmon)
echo "eaout = $&v(eaout)" > core_ac.op
echo "ibias = $&imon" >> core_ac.op
ac dec 50 1 1g
let gain = v(eaout) / v(fbsrc)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata core_ac.txt gain_re gain_im
.endc
.end
