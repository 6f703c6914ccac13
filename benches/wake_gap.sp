fusrail wake_gap: wake-up from a charged output after an EN-low gap
* ------------------------------------------------------------------------------
* wake_gap.sp  EN low between bursts, then wake-up
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 load_share=1 esr=0.02 enable=1 t_gap=2m
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* burst timing
* The run starts regulated from its operating point. EN falls at t_drop and
* the front end's load goes with it, so only the divider discharges the
* output. Both return after t_gap. A share of 1 is the range's full load.
.param iload={load_share*(1m+9m*range)}
.param t_drop=20u t_rise={t_drop+t_gap}
.csparam t_stop={t_rise+100u}
.csparam t_max={max(0.5u,t_gap/2000)}

vensrc   ensrc   0 pwl(0 {enable*vdd} {t_drop} {enable*vdd} {t_drop+10n} 0 {t_rise} 0 {t_rise+10n} {enable*vdd})
vloadctl loadctl 0 pwl(0 {iload} {t_drop} {iload} {t_drop+10n} 0 {t_rise} 0 {t_rise+10n} {iload})

* step clock
* A damped 2 MHz sine from EN's rise on, whose charge on ctick holds the time
* step near 25 ns through the wake-up, while the gap before it runs at t_max.
vtick tick  0     sin(0 1 2meg {t_rise} 3e4)
rtick tick  tickc 1k
ctick tickc 0     1p

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(en) i(vin_meter)
tran 10n $&t_stop 0 $&t_max
let imon = -i(vmon)
wrdata wake_gap.txt v(vout) imon v(en) i(vin_meter)
.endc
.end
