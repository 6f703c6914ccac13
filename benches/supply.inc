* ------------------------------------------------------------------------------
* supply.inc  input supply, reference and pin drive
* ------------------------------------------------------------------------------

* input supply
* A bench may ramp it (supply_start below 1), add AC to it, or step it from
* supply_level to supply_step at supply_t1 and back at supply_t2. Every edge
* takes supply_tr.
.param supply_start=1 supply_t0=1u supply_tr=10n supply_ac=0
.param supply_level={vdd} supply_step={vdd} supply_t1=1 supply_t2=2
vsupply   supply  0      pwl(0 {supply_start*supply_level} {supply_t0} {supply_start*supply_level} {supply_t0+supply_tr} {supply_level}
+                            {supply_t1} {supply_level} {supply_t1+supply_tr} {supply_step}
+                            {supply_t2} {supply_step} {supply_t2+supply_tr} {supply_level}) ac {supply_ac}
rsupply   supply  vin_l  0.1
lsupply   vin_l   board  1n
cboard    board   0      1u
vin_meter board   vin    0

* reference through 10 kOhm
vrefsrc   refsrc  0      1.2
rref      refsrc  vref   10k

* logic pins through 1 kOhm, at VIN level unless a bench sets the levels
* RANGE flips to the other range at range_t, which by default lies past every run.
.param logic_high={vdd} logic_low=0 range_t=1
.param range_high={logic_low+range*(logic_high-logic_low)} range_low={logic_high-range*(logic_high-logic_low)}
ren       ensrc   en     1k
vrangesrc rangesrc 0     pwl(0 {range_high} {range_t} {range_high} {range_t+10n} {range_low})
rrange    rangesrc range 1k
.include benches/trim_pins.inc
