fusrail inputs_block: input stage levels and supply current, with the bias
* ------------------------------------------------------------------------------
* inputs_block.sp  input stage levels and supply current
* ------------------------------------------------------------------------------

.param vdd=2.5 logic_high=1.8
.include cells/fusrail_inputs.spice
.include cells/fusrail_bias.spice

* ==============================================================================
* Supplies and pins
* ==============================================================================
* The stages have a supply of their own, so that its current is theirs alone.
* EN ramps up over 30 to 130 us and down over 400 to 500 us. RANGE and TRIM
* step high over 10 to 20 us while EN is low, then ramp up over 160 to 260 us
* and down over 290 to 390 us while it is high.

vsupply vin    0 {vdd}
vstages vstage 0 {vdd}

.param ramp=100u
vensrc  ensrc  0 pwl(0 0 30u 0 {30u+ramp} {logic_high} 400u {logic_high} {400u+ramp} 0)
vpinsrc pinsrc 0 pwl(0 0 10u 0 10.01u {logic_high} 20u {logic_high} 20.01u 0
+                    160u 0 {160u+ramp} {logic_high} 290u {logic_high} {290u+ramp} 0)
ren     ensrc  en    1k
rrange  pinsrc range 1k
rtrim0  pinsrc trim0 1k
rtrim1  pinsrc trim1 1k
rtrim2  pinsrc trim2 1k
rtrim3  pinsrc trim3 1k

xinputs vstage 0 en range trim0 trim1 trim2 trim3 pbias eni enb rangei short1 short2 short4 short8 fusrail_inputs
xbias   vin 0 eni enb nbias pbias ncas pcas fusrail_bias

* ==============================================================================
* Loads
* ==============================================================================

* enable, range and trim lines, gates and 100 um of wire each
ceni    eni    0 40f
cenb    enb    0 40f
crangei rangei 0 20f
cshort1 short1 0 20f
cshort2 short2 0 20f
cshort4 short4 0 20f
cshort8 short8 0 20f

* gate loads of the EA and buffer on the bias, drains on their own supply
vload   drains 0 1.2
vpsup   psup   0 {vdd}
vncs    ncsrc  0 0.25
vpcs    pcsrc  0 {vdd-0.25}
xloadn  drains nbias 0     0    sky130_fd_pr__nfet_g5v0d10v5 w=64  l=2 ad=18.6  as=18.6  pd=128.6 ps=128.6
xloadp  drains pbias psup  psup sky130_fd_pr__pfet_g5v0d10v5 w=490 l=2 ad=142.1 as=142.1 pd=980.6 ps=980.6
xloadnc drains ncas  ncsrc 0    sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29    as=29    pd=200.6 ps=200.6
xloadpc drains pcas  pcsrc psup sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58    as=58    pd=400.6 ps=400.6

* ==============================================================================
* Measures
* ==============================================================================
* Levels are read at the pin when its stage's output crosses half the input.
* SHORT8 falls while TRIM3 rises.

.control
save v(vstage) v(en) v(range) v(trim0) v(trim1) v(trim2) v(trim3) v(eni) v(rangei)
+    v(short1) v(short2) v(short4) v(short8) i(vstages)
tran 20n 510u
let half = v(vstage)[0] / 2
let stages_na = -i(vstages) * 1e9

meas tran en_rise_v     find v(en)    when v(eni)=$&half    rise=1
meas tran en_fall_v     find v(en)    when v(eni)=$&half    fall=1 from=300u
meas tran range_rise_v  find v(range) when v(rangei)=$&half rise=1 from=150u
meas tran range_fall_v  find v(range) when v(rangei)=$&half fall=1 from=280u
meas tran trim0_rise_v  find v(trim0) when v(short1)=$&half rise=1 from=150u
meas tran trim0_fall_v  find v(trim0) when v(short1)=$&half fall=1 from=280u
meas tran trim1_rise_v  find v(trim1) when v(short2)=$&half rise=1 from=150u
meas tran trim1_fall_v  find v(trim1) when v(short2)=$&half fall=1 from=280u
meas tran trim2_rise_v  find v(trim2) when v(short4)=$&half rise=1 from=150u
meas tran trim2_fall_v  find v(trim2) when v(short4)=$&half fall=1 from=280u
meas tran trim3_rise_v  find v(trim3) when v(short8)=$&half fall=1 from=150u
meas tran trim3_fall_v  find v(trim3) when v(short8)=$&half rise=1 from=280u

meas tran stages_off_low_na  avg stages_na from=5u   to=10u
meas tran stages_off_high_na avg stages_na from=15u  to=20u
meas tran stages_on_low_na   avg stages_na from=140u to=150u
meas tran stages_on_high_na  avg stages_na from=270u to=280u

let en_hysteresis = (en_rise_v - en_fall_v) * 1e3
echo "en_hysteresis_mv = $&en_hysteresis"
.endc
.end
