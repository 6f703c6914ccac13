fusrail_bias
============

1. Design
---------

The unit current comes from a beta multiplier. The NBIAS diode (W = 10 um, L = 10 um) carries 1 uA, and eight units of W/L = 1 (W = 5 um, L = 5 um) over a 237.8 kOhm res_high_po source resistor (at tt) form the other side of the pair. A PMOS mirror at 1:2 closes the loop on a node of its own (PMIR), so the pair side carries 0.5 uA. The mirror devices are W = 5 um, L = 20 um, in strong inversion, because at W/L = 2, the density that the EA's sources copy, the mirror's ratio error dominated the unit current's spread.

The NBIAS diode is large because every figure of the unit current is read through a copy of it, the bias monitor of the benches. The EA's tail devices copy NBIAS at L = 2 um and run about 5 % below their ratio at the typical corner.

PBIAS has a branch of its own. Its diode keeps the W = 4 um, L = 2 um of the EA's fold and replica sources, and it is fed by a 1 uA copy of NBIAS. A PBIAS diode at a longer length would change the current of every PMOS source in the EA, which the failure note pbias_diode_length records.

NCAS and PCAS are generated at 0.5 uA each. A diode at the cascode devices' current density sits on a long device (L = 8 um) whose gate is tied to the same node, and that device runs in triode and sets the margin of the cascoded current sources.

2. Start-up
-----------

The multiplier is started by a kick driven from EN, which ends on the unit current itself rather than after a fixed delay. The kick is a level-sensing injector. SNS is pulled up by a long PMOS (xinjpu) whose gate is on ENB, and pulled down by a copy of NBIAS at about 3.7 units. While the unit current is low, SNS is high and three devices act.

* An NMOS follower from VIN lifts NBIAS. It cannot lift NBIAS past the level at which the sense takes SNS down, so the unit current approaches its final value from below.
* A weak NMOS pulls PMIR down, so that the mirror conducts without waiting for the pair.
* A weak NMOS pulls PBIAS down.

Once the unit current is past 10 to 50 % of its final value, depending on corner and input, the sense wins and all three are off. The pull-up then draws its own current through the sense, about 0.85 uA at the typical corner.

The same injector serves an EN edge, EN tied to a ramping input and a short EN-low pulse, so no one-shot is needed and none can overdrive NBIAS. It is the only path out of the zero-current state when EN is tied to a slowly ramping input. With xinjpu's gate moved to EN, the 10 us input-ramp case of the bias_start row gives no value at tt, ss_cold and ff_hot (`signoff sim signoff/fusrail.toml bias_start --corner tt,ss_cold,ff_hot --schematic` on a scratch copy, schematic).

PBIAS has a start-up pull of its own, because the injector lets go within about 0.1 us, and the PBIAS branch's one unit alone takes 1.5 to 2 us to bring PBIAS down across the 4 pF of the fold sources' gates. The EA's tail draws its current as soon as NBIAS is up, so during that time the fold nodes collapse onto the tail, and when the fold sources come on they throw the EA output to its clamp. A wake-up that starts from a charged output then overshoots (failure note Overshoot at a wake-up from a charged output). An NMOS of about ten units (xpbpull, 10/1 um on NBIAS) pulls PBIAS down through a PMOS switch (xpbsw) gated by PBRDY. A half-size copy of the PBIAS diode (xpbsns) drives PBRDY against 0.02 units (xpbsnk), so PBRDY rises and opens the switch about 0.1 V before PBIAS reaches its own level. PBIAS is then down within about 0.5 us, before the gate buffer's start-up current rises, and the EA is in its working state when the output nears its level. In regulation the pull carries no current and the sense draws its 0.02 units.

With EN low, ENB pulls NBIAS, NCAS, SNS and PBRDY to VSS and ENI pulls PMIR, PBIAS and PCAS to VIN. ENI and ENB come from EN's input stage (doc/blocks/fusrail_inputs.rst).

3. Results
----------

The regulator figures of this section (accuracy, wake-up, re-enable, start time) were taken with the first cut's EA, while the EA was being redesigned. The regulator's present figures, on the extracted core, are in the README and in doc/crossings.rst.

The table gives the block's figures from the schematic. The first five rows come from `signoff sim signoff/fusrail.toml bias_block --corner tt,ss_cold,ff_hot --schematic`, with the gate loads of the EA and buffer on every output, and the sigma from the same command with `--samples 20`. The start time is the worst of the bias_start row's six cases in the whole regulator (`signoff sim signoff/fusrail.toml bias_start --corner tt,ss_cold,ff_hot --schematic`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Unit current (uA)
     - 1.005
     - 0.792
     - 1.421
     - 1
   * - Unit current sigma, 20 samples (%)
     - 1.9
     - 2.2
     - 1.6
     - 3
   * - Supply current (uA)
     - 4.34
     - 3.28
     - 6.34
     - 4 at tt
   * - NCAS margin (V)
     - 0.216
     - 0.177
     - 0.289
     -
   * - PCAS margin (V)
     - 0.233
     - 0.195
     - 0.307
     -
   * - Start, worst of six cases (us)
     - 0.56
     - 0.60
     - 1.53
     - 2 (row), 0.5 (wake plan)

The unit current moves by -21 % and +41 % over the corners.

The crossing corners were run with `signoff sim benches/crossings.toml bias_start --corner ss_hot,ff_hot_low,ff_cold,ss_cold_rc_low,ff_hot_rc_high,tt_rc_high,tt_rc_low --schematic`. The slowest start is 1.56 us at ss_hot.

4. Budget misses
----------------

* The supply current is 4.34 uA at the typical corner against 4 uA, because PBIAS has its own 1 uA branch, the injector's pull-up draws about 0.85 uA through the sense, and the PBIAS pull's sense draws 0.02 units. The buffer's cap now takes 1 uA instead of 2 uA, and the quiescent current in low range is 20.20 uA at tt (`signoff sim signoff/fusrail.toml quiescent --corner tt --schematic`).
* The start takes up to 1.53 us at ff_hot against the 0.5 us of the wake-up plan. The bias_start row's 2 us and the wake-up rows still hold.
