fusrail power_good: PG thresholds, wake-up, disable and kick at the reference
* ------------------------------------------------------------------------------
* power_good.sp  power-good thresholds, delays and kickback
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02 trim_code=0 pg_case=0
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

* ==============================================================================
* Cases
* ==============================================================================
* pg_case 0  overload through both thresholds and its release
*         1  wake-up from EN
*         2  EN low throughout
*         3  input ramped from 0 over 100 us with EN low

.param enable={pg_case < 2 ? 1 : 0}
.param supply_start={pg_case == 3 ? 0 : 1} supply_tr={pg_case == 3 ? 100u : 10n}

* Gear's method, because the trapezoidal rule rings on PG after its edges
.option method=gear

vcase    case    0 {pg_case}
vcode    code    0 {trim_code}
vensrc   ensrc   0 pwl(0 0 1u 0 {1u+10n} {enable*vdd})
vloadctl loadctl 0 {iload}

* ==============================================================================
* Overload
* ==============================================================================
* A board-side load through 1 Ohm holds the output near a forced level that
* falls at force_rate from 1.80 V to 1.58 V and rises again. Above the level
* the load draws nothing, and below it the buffer runs at its current limit,
* so the output passes both thresholds slowly in every corner.

.param force_rate=2e3 force_t0=40u force_low=1.58 force_high=1.80 force_off=1.95 force_r=1
.param force_ramp={(force_high - force_low) / force_rate} force_g={pg_case == 0 ? 1 / force_r : 0}
.param force_t1={force_t0 + 2u + force_ramp} force_t2={force_t1 + 5u + force_ramp}
vforce force 0 pwl(0 {force_off} {force_t0} {force_off} {force_t0 + 2u} {force_high}
+                  {force_t1} {force_low} {force_t1 + 5u} {force_low}
+                  {force_t2} {force_high} {force_t2 + 2u} {force_off})
.param pg_stop={pg_case == 0 ? force_t2 + 32u : (pg_case == 1 ? 40u : (pg_case == 2 ? 20u : 120u))}
.csparam pg_stop={pg_stop}
* The square is written as a product. Written with ^ under the sign-off
* start-up file, the operating point came out with the output at 1.9 V.
bover  capn  0 i = {force_g} * 0.5 * (v(capn) - v(force) + sqrt((v(capn) - v(force)) * (v(capn) - v(force)) + 1e-8))

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.xopen.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vmon) v(en) v(pg) v(vref) v(vin) v(force) v(case) v(code)
tran 10n $&pg_stop 0 100n
let imon = -i(vmon)
wrdata power_good.txt v(vout) imon v(en) v(pg) v(vref) v(vin) v(force) v(case) v(code)
.endc
.end
