* ------------------------------------------------------------------------------
* board.inc  supply, reference, output network and load of every bench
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
ren       ensrc   en     1k
vrangesrc rangesrc 0     {range*vdd}
rrange    rangesrc range 1k

* pad, bond wire and off-chip capacitor
rpad      vout    pad    0.2
cpad      pad     0      1.5p
lbond     pad     capn   2n
resr      capn    capp   {esr}
cext      capp    0      100n

* on-chip load
* The load current folds back below 0.2 V, so that a disabled output is not driven negative.
bload     vout    0      i = v(loadctl) * min(1, max(v(vout), 0) / 0.2)
cfrontend vout    0      50p
