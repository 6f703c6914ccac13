Design review of the plan
=========================

1. Findings
-----------

The plan was reviewed before design by working concrete cases through it by hand, and a second reading later added one case. The table gives each finding with its failing case, its severity, the fix, and the test or run that now covers it. Figures are from `signoff run signoff/fusrail.toml`, which simulates the extracted core with the schematic buffer, pass device and divider.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The gain resistor returned to the mirror's diode node, far from the gate voltage the driver needs at load, so the EA's swing over A_ea·β alone gave 1.2 to 1.45 % of output error at 10 mA at the slow and fast corners.
     - serious
     - The gain resistor returns to a replica of the driver in each range, whose zero-current point sits near the range's full load. The driver needs about 0.3 V of overdrive at 10 mA, and a separate device caps its start-up current.
     - The regulate rows at every corner, and the accuracy row with 20 mismatch samples, whose bench also prints the EA's swing from half to full load (eaout_swing_mv, 135 mV mean at tt).
   * - R2
     - The bond wire resonates with about 55 pF on chip near 480 MHz, and with a larger N the loop gain there could cross unity a second time.
     - serious
     - N is 50, and the EA and gate poles are bounded from above. The series damping RC at VOUT was not fitted, because the gain margin without it is 25.8 dB at the worst corner.
     - The stability bench's crossings from 1 Hz to 1 GHz in both phase-margin rows, and the project's gain_margin_high row (10 dB or more at high range, 10 mA, 20 mOhm).
   * - R3
     - With the bias dead or the loop stuck with the pass device on, the quiescent, undershoot and wake-up figures could pass.
     - serious
     - Every measure withholds its figures unless VOUT is within 1.5 % of 1.8 V at its check instant and the bias monitor carries more than 0.5 uA.
     - tests/dead_test.tcl, in `make test`, runs quiescent, load_step, wake and wake_gap with EN held low by the decks' own parameter, and on a copy patched with the divider reversed, and requires each run to withhold its figure. The measure tests hold dead cases for every bench.
   * - R4
     - A short EN-low pulse left the one-shot's delay node charged, and with EN tied to a ramping input the kick fired before the multiplier could run.
     - serious
     - First fixed by clearing the delay node while EN is low and adding a level-sensitive injector. The one-shot was later removed (C4, C5 and section 3): the kick is now the injector alone, armed by EN and ended by the unit current, so it serves every case.
     - The bias_start row's six cases (EN edge, EN tied to a ramping input, EN low for 100 ns, each with a 10 ns and a 10 us edge) at every corner, worst 1.14 us at ff_hot, and 1.71 us at ss, 85 C and 2.2 V in the crossing record. The planted fault injector_enable (the pull-up gated by EN) is caught by that row.
   * - R5
     - The loop table used the pass device's transconductance instead of N times the driver's.
     - minor
     - The loop table was recomputed.
     - Both phase-margin rows.
   * - R6
     - The slowest wake-up is at the slow process and 85 C, which CI does not run.
     - minor
     - The start-up current is set by a capped device.
     - The crossing record (doc/crossings.rst, `make crossings`), where wake-up at ss, 85 C and 2.2 V takes 8.04 us on the extracted core.
   * - R7
     - A random offset of 9.2 mV a device was taken from an older model set.
     - not taken
     - The combined models give about 0.6 mV a device for 200 um², so the 2.4 mV input budget stands.
     - The accuracy row's mismatch samples.
   * - R8
     - The core's analog configuration has no locked limits file.
     - not taken
     - signoff accepts a configuration of its own limits, and every locked row stays in the models configuration.
     - The core's analog configuration, which comes with its layout.
   * - S1
     - In low range at no load and the fast corner, the pair steers the whole tail to one side at wake-up, a fold source smaller than the tail lets its node collapse, and the output overshoots and recovers only through the divider's 5 uA.
     - serious
     - Each fold source supplies more than the whole tail in both ranges (4.2 uA against 3.0 uA, 36.1 uA against 27.4 uA at tt).
     - The project's wake_no_load row, enable to the last entry into the 1 % band at no load in both ranges, every corner, worst 9.53 us at ss_cold.

2. Review of the first cut
--------------------------

The first cut was reviewed from its netlists and waveforms, with the crossings and mode changes run once and the accuracy samples taken apart one device's mismatch at a time. The table gives each finding with its failing case on the first cut's schematic, its severity, the fix, and the row or run that covers it now. Present figures are from `signoff run signoff/fusrail.toml` on the extracted core, and from `make crossings` for the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - Two of 20 accuracy samples left regulation at 2.2 V and 10 mA, at tt and ss_cold. The start-up cap in series with the driver allowed about 251 uA where the driver needed 260 uA, because the cap followed a unit current with about 9 % sigma through a 0.5 um² diode at 600:1.
     - serious
     - The unit current's sigma is 1.5 to 2.4 % (a 100 um² NBIAS diode, eight 25 um² pair units and a long PMOS mirror). The cap's gate comes from a stack of eight units of the cap's own length at half a unit, so the cap sits deep in triode at full load.
     - The accuracy row, with all 20 samples giving a value at every corner, and the project's rows ceiling_margin (at least 1.5 at 3 sigma low and 2.2 V, worst 2.12 at tt) and startup_current (20 to 60 mA, 26.7 to 47.3 mA).
   * - C2
     - The mean error was -0.74 % with no mismatch, -12 mV of it from the EA's finite gain at 10 mA, and the low range sat 14 to 18 mV below the high range.
     - serious
     - One tapped gain string with a replica per range, whose zero-current point sits near the range's full load, and a low-range replica that cannot starve at no load. The mean error is -0.44 % at tt, -0.51 % at ss_cold and -0.33 % at ff_hot, of which -0.33 % is the divider's set point (E2).
     - The accuracy row, and the regulate rows in both ranges (1.7881 to 1.8026 V).
   * - C3
     - The output sigma was 5.4 mV at tt. With mismatch left on in one block at a time, the bias gave 7.3 mV and the buffer 3.4 mV.
     - serious
     - As C1. The output sigma is 2.35 to 2.56 mV, and the accuracy row gives -0.94 % at ss_cold, its worst, against the 1.0 % aimed for.
     - The accuracy row, mean and 3 sigma of 20 samples at tt, ss_cold and ff_hot.
   * - C4
     - After EN was low for 0.2 us under 10 mA at ff_hot, VOUT peaked at 1.883 V, because the re-armed kick drove the bias to 30 uA and the buffer's cap followed it.
     - serious
     - The one-shot kick is gone. The injector lifts NBIAS through a follower that cannot pass the level at which its own sense turns it off, and the cap's gate is fed from its own stack, so nothing in the start-up lifts the cap above its value.
     - The project's row reenable_peak (EN low for 0.2 and 2 us under 10 mA, at most 1.827 V), worst 1.805 V at ff_hot, and 1.811 V at worst over the crossings.
   * - C5
     - The same overdrive made the wake-up draw 114 to 252 mA from the input for about 0.3 us.
     - serious
     - As C4.
     - The project's row inrush_peak (at most 60 mA at every corner), worst 49.8 mA at ff_hot, and 43.4 mA at worst over the crossings.
   * - C6
     - The low range's phase margin fell to 47.7 degrees at ff, 0 C and 3.0 V. On the first cut's extracted core it fell from 53.1 to 42.0 degrees at tt, because the EA output was nearly 7 MOhm at no load and 51 fF of wiring put its pole near the crossover.
     - minor
     - The EA output's resistance at no load is bounded by a replica that cannot starve, the cascodes are half as long, and the EAOUT wiring is 31 fF. The low range's margin is 68.7 degrees at worst on the CI corners and 63.3 degrees at ff, 0 C and 3.0 V.
     - The phase_margin_low row on the extracted core, the crossing record, and the core's own ea_pole row (at least 0.8 MHz, 0.926 MHz at worst).
   * - C7
     - A RANGE change under 1 mA moved VOUT by up to 27 mV for about 1 us.
     - minor
     - None: RANGE is a static pin. The excursion is now 21.8 to 25.6 mV from low to high range and 11.1 to 13.2 mV back, settling to 0.1 % within 2.43 us.
     - The RANGE-change record in doc/crossings.rst (`make crossings`).
   * - C8
     - PSRR at 100 kHz was 33.9 dB at ff, 0 C and 3.0 V, against 25 dB.
     - minor
     - None needed. It is 45.9 dB there now, and 44.4 dB at worst over the crossings.
     - The crossing record.
   * - C9
     - After EN was low for 0.2 or 2 us under 10 mA, the input current peaked at 64.8 mA at ff_hot and 80.6 mA at ff, 0 C and 3.0 V, above the plan's 60 mA start-up budget. The buffer's cap runs at its fast-process ceiling while the pass device recharges the output, and 10 mA of the peak is the load.
     - minor
     - First none, because the cold wake-up met the budget. The review of the extracted core took it up again as E7, and the cap gate is now held against the driver's kick.
     - The project's row reenable_inrush, now at most 70 mA (E7).

3. Change of the start-up
-------------------------

The plan's start-up was a one-shot kick from EN with a level-sensitive injector beside it. The present kick is the injector alone, armed by EN and ended by the unit current it senses. The change was worked through the cases of the plan and of the first cut before it was taken, and the table gives each case with its result on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - EN edge of 10 ns and of 10 us with the input up
     - bias at 90 % within 1.14 us at every corner (bias_start row)
   * - EN tied to an input that ramps in 10 ns or 10 us
     - within 1.14 us at every corner, 1.71 us at ss, 85 C and 2.2 V (bias_start row, crossing record)
   * - EN low for 100 ns, then high again
     - within 1.14 us at every corner (bias_start row)
   * - EN low for 0.2 and 2 us under 10 mA
     - VOUT at most 1.805 V (reenable_peak row)
   * - Wake-up from EN
     - input current at most 49.8 mA (inrush_peak row), 9.55 us to 1 % at 1 mA (wake_up row)
   * - Injector held off at ff, 0 C and 3.0 V, where its pull-up is strongest
     - the sense, at 3.7 units, turns it off at 10 to 50 % of the final current (failure note Injector threshold over the corners)
   * - Pull-up gated by EN instead of ENB
     - 14 of 18 bias_start runs give no value, so the row fails (planted fault injector_enable)

4. Review of the extracted core
-------------------------------

The drawn core, its extracted netlist, the model and the datasheet were reviewed on a clean clone whose CI was green, with short decks of the review's own run on the extracted core at tt, ss_cold and ff_hot, and the macro tried as a new user would from the README alone. The table gives each finding with its failing case as found, its severity, the fix, and the row or run that covers it now. Present figures are from `signoff run signoff/fusrail.toml` on the extracted core (input stages, bias and EA drawn, the rest schematic), `signoff run signoff/fusrail_core.toml` for the core alone, and the block benches named. Findings E8 to E12 belong to the model, the datasheet and the tooling, which are taken up with the model of the complete macro, and E14 to E16 are to be stated in its datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - At ff_hot and 3.0 V input, EN at 1.8 V left VOUT at 0 V, because EN gated PMOS off switches in the bias and the buffer's GATE pull-up directly, and at 1.8 V they still had 1.2 V of gate drive.
     - serious
     - Every pin passes through its own stage in fusrail_inputs, an NMOS gated by the pin into a weak pull-up and a VIN-level inverter, and only the VIN-level lines ENI, ENB, RANGEI and SHORT1 to SHORT8 reach the other blocks. The stages switch between 0.64 and 1.00 V at every corner and crossing (inputs_block, schematic).
     - The project's rows wake_logic (EN and RANGE at 1.2 V, 9.57 us at worst, ss_cold), standby_logic (EN at 0.5 V with RANGE and TRIM at 1.2 and 0.5 V, 0.018 uA at worst, ff_hot), iq_logic_low and iq_logic_high (pins at 1.2 and 0.5 V, 2.5 and 3.0 V input, tt, 21.4 and 86.6 uA), and the crossing record.
   * - E2
     - Load regulation was 1.4 to 1.75 mV/mA in high range and 15.8 mV/mA in low range, and at no load the output sat 0.56 to 0.97 % above 1.8 V, reaching +1.455 % at 3 sigma at ff_hot. The low range's own spread was wider still: 9.1 mV of sigma at tt gave 1.8365 V at 3 sigma at no load.
     - serious
     - The low-range fold sources and the EA's NMOS mirror are drawn at four times their area, which halves the low range's output sigma (failure note Low-range output spread from the fold sources). The divider sets code 0000 0.33 % low, so that the untrimmed output lies in the middle of its spread from no load to full load. These outputs are read at the operating point, because a transient at no load is still settling after hundreds of microseconds. Raising the loop's DC gain, which sets the load regulation, is the next step of the design, and the EA's block note gives the load regulation of each range.
     - The project's rows accuracy_no_load (high range, no load, 1.7965 to 1.8208 V) and accuracy_low_range (low range, 0 and 1 mA, 1.7736 to 1.8211 V), mean and 3 sigma of 20 samples at every corner against 1.773 to 1.827 V. The locked accuracy row at 10 mA reads -0.94 % at worst (ss_cold).
   * - E3
     - The shared guard rings were drawn in locali alone, 0.17 um wide, and tied at one corner, so their far side sat kilo-ohms from the rail.
     - medium
     - Every ring is strapped on metal1 with contacts along each side. Shared rings are tied at all four corners, a device's own ring at the two corners facing its channel.
     - DRC in both decks and LVS, `signoff run signoff/fusrail_core.toml`.
   * - E4
     - EAOUT carried 30.6 fF of wiring, which lowered the EA pole by 24 %.
     - medium
     - EAOUT leaves the core on its west side, where the buffer is placed, on the innermost trunk, and its tracks lie beside nets that end before its span. It carries 19.5 fF (`make pex`), short of the 15 fF aimed for after three layouts, so the item stands open in signoff/pending (failure note EAOUT wiring of the redrawn core).
     - The core's ea_pole row, 0.926 MHz at worst (low range, ss_cold) against 0.8 MHz.
   * - E5
     - The bias resistor was drawn as 52 segments with 51 bends, and its comment said 232 kOhm where 237.8 kOhm was simulated.
     - low
     - Twelve segments of 20.06 um, which extract as 237.99 um and 237.8 kOhm at tt, as the netlist's and the layout script's comments now say.
     - LVS, and the bias_start row at every corner (1.14 us at worst, ff_hot).
   * - E6
     - The reference diodes sat far from their copies, PBIAS coupled unevenly to its neighbours in one channel, the layout script carried two dead dummy lines, and the datasheet claimed interdigitation that is not drawn.
     - low
     - Each reference diode sits beside its copies (the beta multiplier under the EA's tail, the PBIAS diode and NCAS source in the fold ring, the PCAS and NCAS diodes beside their cascodes). The layout script stops with an error if PBIAS runs beside any net but VIN, VSS, NBIAS, NCAS or PCAS. The dead lines are gone.
     - LVS and the layout script's own neighbour check in `make layout`. The datasheet's layout section is rewritten with the model of the complete macro.
   * - E7
     - After EN was low for 0.2 or 2 us under 10 mA, the input current peaked at 64.8 mA at ff_hot and 80.6 mA at ff, 0 C and 3.0 V, against 60 mA of start-up current plus the load.
     - medium
     - The cap's gate-drain capacitance kicked its gate up when the driver turned on, and the stack that sets it took about 1 us to pull it back. A 0.4 pF MIM capacitor now holds the cap's gate (failure note Start-up current doubled after a short EN-low pulse).
     - The project's row reenable_inrush, now at most 70 mA at every corner, 37.9 mA at worst (ff_hot, 2 us), and 44.4 mA at ff, 0 C and 3.0 V in the crossing record.
   * - E8
     - The model had no TRIM or PG, read an X or Z on EN or RANGE as 0, did not check its input voltage or load, and could not be compiled without ngspice and the PDK.
     - serious
     - Taken up with the model of the complete macro. Until then the model runs at code 0000 with PG ignored.
     - signoff/pending (power_good_model); the model_wake and model_wake_time rows still hold at code 0000.
   * - E9
     - `make sim` failed on a fresh clone, `make layout`, `make pex` and `make model` deleted build/gds under a running sign-off, and a wrong PDK_ROOT was not reported.
     - medium
     - Taken up with the model of the complete macro.
     - Not yet covered.
   * - E10
     - The datasheet's Typ column held the figure nearest the limit, and it lacked absolute maximum ratings, input levels, dropout, line and load regulation, noise, current limit, application circuit and dimensions.
     - medium
     - Taken up with the datasheet of the complete macro.
     - Not yet covered.
   * - E11
     - The tooling outweighed the IP, with one monitor typed into 18 decks, repeated constants and uncustomary terms.
     - low
     - Taken up with the model of the complete macro.
     - Not yet covered.
   * - E12
     - The block notes carried stale budgets taken with the other block's first cut.
     - low
     - The notes of the blocks changed here (inputs, core, divider, power good) give present figures with their runs. The others follow with the model of the complete macro.
     - The block notes in doc/blocks.
   * - E13
     - A 1 ms EN ramp made the bias chatter for 28 to 43 us while EN crossed its level, with the input current pulsing between 0.2 mA and 16 to 30 mA.
     - medium
     - EN's input stage has hysteresis: a second pull-up, eight times the hold one, conducts only while disabled, which gives 148 to 198 mV between the rising and falling levels over the corners and crossings (inputs_block, schematic).
     - The project's rows en_slow (no fall of the input current below 1 mA after it passes 5 mA, before VOUT is within 1 %, EN ramped to 1.8 V over 1 ms) and en_slow_settle (VOUT within 1 % no later than 20 us after EN passes 1.2 V), both met at every corner with no fall.
   * - E14
     - With VIN falling from 2.5 V to 0 in 10 us at no load, the pass channel conducted from VOUT to VIN at up to 129.8 mA from 3.0 V.
     - medium
     - None in the specification's scope. The datasheet of the complete macro states it.
     - Not yet covered.
   * - E15
     - EN toggled 2.5 us high and 2.5 us low at 10 mA let VOUT fall to 0.10 V at ss_cold, because each high phase loses 0.5 to 1.2 us to the restart.
     - low
     - None: EN is a static pin. The datasheet of the complete macro states the least EN high and low times.
     - Not yet covered.
   * - E16
     - An output pre-biased to 2.0 V stayed above 1.827 V for about 17 us after EN at 1 mA, because the macro cannot sink current.
     - low
     - None: the load alone discharges the output. The datasheet of the complete macro states it.
     - Not yet covered.
   * - E17
     - After 2 ms of EN low at no load, low range, VOUT woke 4.3 % high at ff_hot and stayed outside 1 %.
     - serious
     - A start-up pull brings PBIAS down before the start-up current rises.
     - wake_after_gap, 4.57 us at worst.

5. Review of the trim, power-good and logic-input plan
-----------------------------------------------------

The revised plan, with trim segments at the foot of the divider, a power-good comparator and 1.8 V logic inputs, was reviewed by hand calculation before any of it was designed. The table gives each finding with the fix now built and the rows that cover it, with figures from `signoff run signoff/fusrail.toml` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The buffer's GATE pull-up could only be gated by the EN pin, so at 2.5 V with EN at 1.2 V it drew about 2.8 uA a square through the driver, which broke the low-range quiescent row. The comparator had the same gap for ENB.
     - serious
     - fusrail_inputs gives ENI and ENB at VIN level to the bias, the EA, the buffer and the comparator.
     - iq_logic_low and iq_logic_high at 2.5 and 3.0 V input (21.4 and 86.6 uA at tt), and the quiescent rows (20.3 and 83.3 uA). With low passives at tt the low range reaches 25.8 uA at 3.0 V with TRIM high, which the crossing record lists as missed.
   * - D2
     - The trim switches would have been driven at pin level, with about 0.1 V of overdrive at ss, 0 C with TRIM at 1.2 V and 0.4 to 1.1 uA of leakage at ff, 85 C with TRIM at 0.5 V, and bit 3 had no complement.
     - medium
     - TRIM goes through VIN-level stages gated by ENI, and the divider receives SHORT1, SHORT2, SHORT4 and SHORT8 (the complement of TRIM3). Each switch's resistance is in proportion to its segment, so every step is one unit.
     - trim_step (0.220 to 0.277 %), standby_logic with TRIM at 1.2 and 0.5 V.
   * - D3
     - With 1.44 kOhm units the range was +1.46 and -1.53 %, short of the untrimmed spread plus the reference's error.
     - medium
     - Units of 1.835 kOhm (res_high_po, 2.85 by 14.83 um) give a step of 0.25 % and a range of +1.80 to +1.86 % and -1.85 to -1.89 % over the corners.
     - trim_range and trim_range_low at 2.2 V and 10 mA, the first with the output still regulated at code 0111 at ss_cold, and trim_accuracy (-0.236 to +0.247 % at 3 sigma of 20 samples, every corner, no sample on an end code).
   * - D4
     - A transmission gate at the PG taps would have been nearly off at 2.2 V, ss, 0 C, so the PG delay would have swung tenfold over the corners.
     - low
     - No switch sits at the taps. One input pair compares VREF with PGRISE and another with PGFALL, and PG steers the tail between them with switches on the tails' drains, which have nearly the whole input as gate drive.
     - pg_rise, pg_fall and pg_wake at every corner (PG rises 0.37 us at worst after VOUT is within 1 %, ss_cold).
   * - D5
     - The thresholds move with the trim code, to about 96.8 and 97.2 % rising and 94.7 and 95.3 % falling at codes 0111 and 1000.
     - low
     - None needed. The rows hold both thresholds at codes 0000, 0111 and 1000. Measured against the output settled at each code, the thresholds sit 0.3 to 0.6 % below the taps' 97 and 95 %, because the output settles about 0.4 % above its ideal trimmed value.
     - pg_rise (96.48 to 96.99 %), pg_fall (94.38 to 94.94 %), pg_hysteresis (1.93 % at least), and the tt rows with 20 mismatch samples (96.31 to 97.30 % and 94.25 to 95.16 %).
