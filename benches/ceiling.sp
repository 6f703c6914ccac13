fusrail ceiling: pass current with the EA at its upper rail
* ------------------------------------------------------------------------------
* ceiling.sp  start-up current and full-load ceiling of the buffer
* ------------------------------------------------------------------------------

.param vdd=2.2 range=1 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/supply.inc

vensrc ensrc 0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})

* FB held 0.2 V below VREF, so the EA sits at its upper rail
vfbsrc fbsrc  0      1.0
rfbsrc fbsrc  fbcore 10k

* VOUT held mid-way through a wake-up until 10 us, then at its regulated level
vforce forced 0      pwl(0 0.9 10u 0.9 10.1u 1.8)
vmeter vout   forced 0

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fbdiv fbcore fusrail_open

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save i(vmeter) i(vmon) v(forced)
tran 10n 20u
let imon = -i(vmon)
let ipass = i(vmeter)
wrdata ceiling.txt v(forced) imon ipass
.endc
.end
