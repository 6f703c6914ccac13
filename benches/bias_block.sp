fusrail bias_block: bias cell alone with its loads
* ------------------------------------------------------------------------------
* bias_block.sp  bias cell alone with its loads
* ------------------------------------------------------------------------------

.param vdd=2.5
.include cells/fusrail_bias.spice

vsupply vin 0 {vdd}
vensrc  ensrc  0 pwl(0 0 1u 0 1.01u {vdd})
renisrc ensrc  eni 1k
venbsrc enbsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
renbsrc enbsrc enb 1k

xdut vin 0 eni enb nbias pbias ncas pcas fusrail_bias

* gate loads of the EA and buffer, drains on their own supply
vload   drains 0 1.2
vpsup   psup   0 {vdd}
vncs    ncsrc  0 0.25
vpcs    pcsrc  0 {vdd-0.25}
xloadn  drains nbias 0     0   sky130_fd_pr__nfet_g5v0d10v5 w=64  l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6
xloadp  drains pbias psup  psup sky130_fd_pr__pfet_g5v0d10v5 w=490 l=2 ad=142.1 as=142.1 pd=980.6 ps=980.6
xloadnc drains ncas  ncsrc 0   sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29   as=29   pd=200.6 ps=200.6
xloadpc drains pcas  pcsrc psup sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58   as=58   pd=400.6 ps=400.6

* unit current monitor
vmon monsup 0 1.5
xmon monsup nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(nbias) v(pbias) v(ncas) v(pcas) v(xdut.ncs) v(xdut.pcs) v(vin) i(vmon) i(vsupply)
tran 5n 10u
let unit = -i(vmon)
let own = -i(vsupply)
meas tran unit_a    avg unit from=9u to=10u
meas tran nbias_v   avg v(nbias) from=9u to=10u
meas tran pbias_v   avg v(pbias) from=9u to=10u
meas tran supply_a  avg own from=9u to=10u
let ncas_margin = v(xdut.ncs)
let pcas_margin = v(vin) - v(xdut.pcs)
meas tran ncas_margin_v avg ncas_margin from=9u to=10u
meas tran pcas_margin_v avg pcas_margin from=9u to=10u
let unit_ua = unit_a * 1e6
echo "unit_current_ua = $&unit_ua"
let supply_ua = supply_a * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
