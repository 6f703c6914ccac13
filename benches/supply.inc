* ------------------------------------------------------------------------------
* supply.inc  input supply, reference and pin drive
* ------------------------------------------------------------------------------

* input supply
* A bench may ramp it (supply_start below 1) or add AC to it.
.param supply_start=1 supply_t0=1u supply_tr=10n supply_ac=0
vsupply   supply  0      pwl(0 {supply_start*vdd} {supply_t0} {supply_start*vdd} {supply_t0+supply_tr} {vdd}) ac {supply_ac}
rsupply   supply  vin_l  0.1
lsupply   vin_l   board  1n
cboard    board   0      1u
vin_meter board   vin    0

* reference through 10 kOhm
vrefsrc   refsrc  0      1.2
rref      refsrc  vref   10k

* enable and range pins, VIN-level sources through 1 kOhm
* RANGE flips to the other range at range_t, which by default lies past every run.
.param range_t=1
ren       ensrc   en     1k
vrangesrc rangesrc 0     pwl(0 {range*vdd} {range_t} {range*vdd} {range_t+10n} {(1-range)*vdd})
rrange    rangesrc range 1k
