fusrail logic_level: wake-up, standby and quiescent current from 1.8 V logic
* ------------------------------------------------------------------------------
* logic_level.sp  pins driven at 1.8 V logic levels
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02 logic_case=0
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc
.param logic_high=1.2 logic_low=0.5

* Case 0 raises EN to logic_high at 1 us, case 1 ramps it from 0 to
* logic_high over 1 ms, case 2 holds it at logic_low, and case 3 raises it at
* 1 us and runs long enough for the no-load quiescent current.
.param en_from={logic_case == 1 ? 0 : logic_low}
.param en_to={logic_case == 2 ? logic_low : logic_high}
.param en_t0={logic_case == 1 ? 0 : 1u}
.param en_tr={logic_case == 1 ? 1m : 10n}
.csparam t_stop={logic_case == 1 ? 750u : (logic_case == 0 ? 60u : 100u)}
.csparam case={logic_case}
.csparam t_max={logic_case == 1 ? 50n : 10n}

vensrc   ensrc   0 pwl(0 {en_from} {en_t0} {en_from} {en_t0+en_tr} {en_to})
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
echo "logic_case = $&case" > logic_level.par
save v(vout) i(vmon) v(en) i(vin_meter)
tran 10n $&t_stop 0 $&t_max
let imon = -i(vmon)
wrdata logic_level.txt v(vout) imon v(en) i(vin_meter)
.endc
.end
