Design review of the plan
=========================

1. Findings
-----------

The plan was reviewed before design by working concrete cases through it by hand, and a second reading later added one case. The table gives each finding with its failing case, its severity, the fix, and the test or run that now covers it. Figures are from the schematic, in `signoff run signoff/fusrail.toml`.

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
     - The regulate rows at every corner, and the accuracy row with 20 mismatch samples, whose bench also prints the EA's swing from half to full load (eaout_swing_mv, 164 mV mean at tt).
   * - R2
     - The bond wire resonates with about 55 pF on chip near 480 MHz, and with a larger N the loop gain there could cross unity a second time.
     - serious
     - N is 50, and the EA and gate poles are bounded from above. The series damping RC at VOUT was not fitted, because the gain margin without it is 25.8 dB at the worst corner.
     - The stability bench's crossings from 1 Hz to 1 GHz in both phase-margin rows, and the project's gain_margin_high row (10 dB or more at high range, 10 mA, 20 mOhm).
   * - R3
     - With the bias dead or the loop stuck with the pass device on, the quiescent, undershoot and wake-up figures could pass.
     - serious
     - Every measure withholds its figures unless VOUT is within 1.5 % of 1.8 V at its check instant and the bias monitor carries more than 0.5 uA.
     - tests/dead_test.tcl, in `make test`, runs quiescent, load_step and wake with EN held low by the decks' own parameter, and on a copy patched with the divider reversed, and requires each run to withhold its figure. The measure tests hold dead cases for every bench.
   * - R4
     - A short EN-low pulse left the one-shot's delay node charged, and with EN tied to a ramping input the kick fired before the multiplier could run.
     - serious
     - The delay node is cleared by a strong switch while EN is low, and a level-sensitive injector starts the bias on its own wherever the kick cannot.
     - The bias_start row's six cases (EN edge, EN tied to a ramping input, EN low for 100 ns, each with a 10 ns and a 10 us edge) at every corner, worst 0.19 us at ss_cold. The planted injector fault is still to come.
   * - R5
     - The loop table used the pass device's transconductance instead of N times the driver's.
     - minor
     - The loop table was recomputed.
     - Both phase-margin rows.
   * - R6
     - The slowest wake-up is at the slow process and 85 C, which CI does not run.
     - minor
     - The start-up current is set by a capped device.
     - The crossing run at ss, 85 C and 2.2 V, which is not run yet and stands in the open items.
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
     - The project's wake_no_load row, enable to the last entry into the 1 % band at no load in both ranges, every corner, worst 13.5 us at ss_cold.
