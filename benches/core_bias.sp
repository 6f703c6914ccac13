fusrail core_bias: unit current of the drawn core
* ------------------------------------------------------------------------------
* core_bias.sp  unit current of the drawn core
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1
.include cells/fusrail_core.spice
.include cells/fusrail_bias.spice
.include cells/fusrail_ea.spice

* supply, pins and the divider's source impedance on FB
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vensrc  ensrc  0 pwl(0 0 1u 0 1.01u {vdd})
ren     ensrc  en 1k
vrange  rangesrc 0 {range*vdd}
rrange  rangesrc range 1k
vrefsrc refsrc 0 1.2
rref    refsrc vref 10k
vfbsrc  fbsrc  0 1.2
rfb     fbsrc  fb 80k

xdut vin 0 en range vref fb eaout nbias fusrail_core

* gate buffer's driver on EAOUT, drain on its own supply
vdrain  drain 0 1.5
xdriver drain eaout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* unit current monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(nbias) v(eaout) i(vmon)
tran 5n 10u
let unit = -i(vmon)
meas tran unit_a avg unit from=9u to=10u
meas tran eaout_v avg v(eaout) from=9u to=10u
let unit_ua = unit_a * 1e6
echo "unit_current_ua = $&unit_ua"
.endc
.end
