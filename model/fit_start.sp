fusrail fit start: pass current with the EA at its upper rail against VOUT
* ------------------------------------------------------------------------------
* fit_start.sp  start-up current, its delay and the dropout resistance
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 enable=1
.include cells/fusrail.spice
.include benches/supply.inc

vensrc ensrc 0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})

* FB follows 2/3 of VOUT, as the divider gives it during a wake-up, but stays
* 0.2 V below VREF, so that the EA holds its upper rail at the dropout point
bfbsrc fbsrc  0      v = min(2 * v(forced) / 3, 1.0)
rfbsrc fbsrc  fbcore 10k

* VOUT held at 0 V through the start, ramped slowly from 8 to 28 us, then
* held 0.1 V below the input for the dropout resistance
vforce forced 0      pwl(0 0 8u 0 28u 1.7 29u {vdd-0.1} 34u {vdd-0.1})
vmeter vout   forced 0

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fbdiv fbcore fusrail_open

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(forced) v(vin) v(en) i(vmeter) i(vmon)
tran 10n 34u
let imon = -i(vmon)
let ivout = i(vmeter)
wrdata start.txt v(forced) v(vin) v(en) ivout imon
.endc
.end
