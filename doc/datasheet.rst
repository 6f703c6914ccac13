fusrail 1.8 V LDO hard macro, SKY130
=====================================

1. Description
--------------

fusrail is a low-dropout linear regulator for the receive front end of an optical-link chip. It delivers a regulated 1.8 V from a 2.2 to 3.0 V input and is stabilised by a 100 nF capacitor off the chip, reached through a pad and a 2 nH bond wire. It wakes from EN to within 1 % of its final output in under 20 us, so that the TIA and limiting amplifier it supplies can be powered only while a burst is expected. Between bursts the output stays charged and droops by about 50 mV a millisecond through the feedback divider, and the next wake-up lands on its level without overshoot. The RANGE pin selects a low range for loads up to 1 mA, with the least bias current, or a high range for loads up to 10 mA.

The error amplifier compares the 1.2 V reference with two thirds of the output and steers a current-mode gate buffer. The buffer's NMOS driver sinks current from a diode-connected PMOS that mirrors the pass device at 1:50, so the pass current is 50 times the driver current. A series device biased from the reference current caps the driver, which sets the start-up current that charges the output capacitor. The bias is a beta multiplier with a start-up kick driven from EN, a level-sensing injector that ends once the unit current is up, and a second pull that brings the amplifier's PMOS bias down before the start-up current rises. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a MIM capacitor of the kit.

The drawn core holds the bias and the error amplifier. The gate buffer, the pass device and the feedback divider are delivered as netlists, with estimated wire loads, for placement beside the core.

::

    VIN ─────────┬───────────────────────────┬──────────────────┐
                 │                           │                  │
    EN ──▶ fusrail_bias ── NBIAS PBIAS ──┐   │ diode 1:50       │
           beta multiplier, EN kick      │   │                  │
    RANGE ──────────────────────────┐    ▼   ▼                  ▼
    VREF ─(10 kOhm)─▶ + fusrail_ea ── EAOUT ─▶ fusrail_gate_buffer ── GATE ─▶ fusrail_pass
                   ┌─▶ −  folded cascode                                          │
                   │                                                              ▼
                   └── FB ── fusrail_divider ◀──────────────────────────── VOUT ─▶ load, pad, 2 nH, 100 nF
    └──── fusrail_core = fusrail_bias + fusrail_ea ────┘

2. Pins
-------

The macro has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 2.2 to 3.0 V
     - input supply, bulk of every PMOS
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - EN
     - input
     - 1.8 V logic
     - high enables the regulator, low turns the pass device and the bias off
   * - RANGE
     - input
     - 1.8 V logic
     - low selects the low range (0 to 1 mA), high the high range (0 to 10 mA)
   * - TRIM[3:0]
     - input
     - 1.8 V logic
     - output trim in two's complement, about 0.25 % a step, 0000 nominal
   * - VREF
     - input
     - 1.2 V
     - reference, driven through 10 kOhm
   * - VOUT
     - output
     - 1.8 V
     - regulated output, to the pad and the external capacitor
   * - PG
     - output
     - VSS to VOUT
     - power good, high while VOUT is above its thresholds

EN, RANGE and TRIM are static pins, read high at 1.2 V and low at 0.5 V at every corner, and the macro holds no logic. A change of RANGE under load is stated in section 4.

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Input voltage VIN
     - 2.2 to 3.0 V
     - 2.2 V at the slow corner, 3.0 V at the fast one
   * - Junction temperature
     - 0 to 85 C
     -
   * - Output capacitor
     - 100 nF, ESR 20 to 100 mOhm
     - off the chip, behind a pad (1.5 pF, 0.2 Ohm) and a 2 nH bond wire
   * - Load, low range
     - 0 to 1 mA
     - 50 pF of front-end capacitance on the chip
   * - Load, high range
     - 0 to 10 mA
     -
   * - Reference
     - 1.2 V through 10 kOhm
     -
   * - EN and RANGE drive
     - VSS or VIN through 1 kOhm
     -

The benches hold these conditions. The input comes from a board supply through 0.1 Ohm and 1 nH onto 1 uF, and the load is an ideal current sink that folds back below 0.2 V so that a disabled output is not driven negative.

4. Electrical characteristics
-----------------------------

The table gives every row of the specification and the project's own rows, each with its limit. Min and Max are the least and greatest figure over tt (2.5 V, 27 C), ss_cold (2.2 V, 0 C, high resistors and capacitors) and ff_hot (3.0 V, 85 C, low resistors and capacitors) and over the row's conditions. Typ is the figure at tt nearest the limit. The accuracy row gives the bounds of the mean plus and minus 3 sigma of 20 mismatch samples, and the ceiling row 3 sigma low of 20 samples at tt. The quiescent rows hold at tt alone, as the specification states them. Every figure comes from one run of ``signoff run signoff/fusrail.toml``, which simulates the core as extracted by Magic with the schematic gate buffer, pass device and divider. The model rows come from the real-number model, fitted at the same corner.

.. electrical table begin

Generated by ``tclsh scripts/datasheet.tcl`` from ``signoff run signoff/fusrail.toml`` (extracted core). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 8 8 6 12 16

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - regulate_typ
     - Regulated output, 1 mA, both ranges, typical corner
     - 1.791
     - 1.791
     - 1.8
     - V
     - min 1.773, max 1.827
     - extracted core
   * - regulate
     - Regulated output, 1 mA, both ranges
     - 1.788
     - 1.791
     - 1.803
     - V
     - min 1.773, max 1.827
     - extracted core
   * - wake_up
     - Enable to within 1 % of final, high range, 1 mA
     - 5.878
     - 7.541
     - 9.554
     - us
     - max 20
     - extracted core
   * - accuracy
     - Output error at 2.2 V input and 10 mA, mean and 3 sigma of mismatch
     - -0.941
     - -0.8437
     - 0.05687
     - %
     - min -1.5, max 1.5
     - extracted core
   * - phase_margin_low
     - Loop phase margin, low range, 0 to 1 mA, ESR 20 to 100 mOhm
     - 68.72
     - 69.11
     - 86.42
     - deg
     - min 45
     - extracted core
   * - phase_margin_high
     - Loop phase margin, high range, 0 to 10 mA, ESR 20 to 100 mOhm
     - 63.6
     - 65.81
     - 88.4
     - deg
     - min 45
     - extracted core
   * - undershoot
     - Undershoot for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input
     - 9.755
     - 9.755
     - 10.5
     - mV
     - max 100
     - extracted core
   * - psrr_100k
     - PSRR at 100 kHz, high range, 10 mA, 2.5 V input
     - 45.34
     - 45.88
     - 46.11
     - dB
     - min 25
     - extracted core
   * - iq_high
     - Quiescent current, no load, high range
     - 83.28
     - 83.28
     - 83.28
     - uA
     - max 120
     - extracted core
   * - iq_low
     - Quiescent current, no load, low range
     - 20.31
     - 20.31
     - 20.31
     - uA
     - max 25
     - extracted core
   * - bias_start
     - Bias current at 90 % of final after enable or input is up
     - 0
     - 0.6289
     - 1.141
     - us
     - max 2
     - extracted core
   * - model_wake
     - Model against transistors on wake-up time, same corner
     - 0.7377
     - 0.7377
     - 1.155
     - %
     - max 15
     - model
   * - disabled_current
     - Input current with enable low, 85 C (stretch)
     - 0.0007698
     - 0.001522
     - 0.003884
     - uA
     - max 1
     - extracted core
   * - psrr_dc
     - PSRR at DC, high range, 10 mA, 2.5 V input (stretch)
     - 47.27
     - 48.4
     - 48.76
     - dB
     - min 60
     - extracted core, **missed**
   * - gain_margin_high
     - Loop gain margin to 1 GHz, high range, 10 mA, ESR 20 mOhm
     - 23.34
     - 23.68
     - 25.31
     - dB
     - min 10
     - extracted core
   * - wake_no_load
     - Enable to the last entry within 1 % of final, no load, both ranges
     - 5.834
     - 7.694
     - 9.525
     - us
     - max 20
     - extracted core
   * - wake_after_gap
     - EN to the last entry within 1 % of the output before EN was low for 0.3 or 2 ms with the load off, both ranges, no load and full load
     - 0
     - 3.173
     - 4.574
     - us
     - max 20
     - extracted core
   * - reenable_peak
     - Output peak after EN is low for 0.2 or 2 us, high range, 10 mA
     - 1.791
     - 1.8
     - 1.805
     - V
     - max 1.827
     - extracted core
   * - reenable_inrush
     - Peak input current after EN is low for 0.2 or 2 us, high range, 10 mA
     - 10.35
     - 31.28
     - 37.88
     - mA
     - max 70
     - extracted core
   * - inrush_peak
     - Peak input current during wake-up, 1 mA, both ranges
     - 29.69
     - 36.76
     - 49.8
     - mA
     - max 60
     - extracted core
   * - ceiling_margin
     - Pass current ceiling over 10 mA at 1.8 V out, 2.2 V in, 3 sigma low
     - 2.117
     - 2.117
     - 2.495
     -
     - min 1.5
     - extracted core
   * - accuracy_no_load
     - Output at no load, high range, mean and 3 sigma of mismatch
     - 1.797
     - 1.814
     - 1.821
     - V
     - min 1.773, max 1.827
     - extracted core
   * - accuracy_low_range
     - Output at 0 and 1 mA, low range, mean and 3 sigma of mismatch
     - 1.774
     - 1.778
     - 1.821
     - V
     - min 1.773, max 1.827
     - extracted core
   * - en_slow
     - Falls of the input current below 1 mA after passing 5 mA, before VOUT is within 1 %, EN ramped to 1.8 V over 1 ms, 1 mA
     - 0
     - 0
     - 0
     -
     - max 0
     - extracted core
   * - en_slow_settle
     - VOUT within 1 % of final after EN passes 1.2 V, EN ramped to 1.8 V over 1 ms, 1 mA
     - 0
     - 0
     - 0
     - us
     - max 20
     - extracted core
   * - wake_logic
     - Enable to within 1 % of final, EN and RANGE at 1.2 V, high range, 1 mA
     - 5.895
     - 7.557
     - 9.571
     - us
     - max 20
     - extracted core
   * - standby_logic
     - Input current with EN at 0.5 V, RANGE and TRIM at 1.2 V and at 0.5 V
     - 0.0003916
     - 0.001371
     - 0.0182
     - uA
     - max 1
     - extracted core
   * - iq_logic_low
     - Quiescent current, no load, low range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - 20.31
     - 21.41
     - 21.41
     - uA
     - max 25
     - extracted core
   * - iq_logic_high
     - Quiescent current, no load, high range, pins at 1.2 V and 0.5 V, 2.5 and 3.0 V input
     - 82.94
     - 86.57
     - 86.57
     - uA
     - max 120
     - extracted core
   * - model_wake_time
     - Model wake-up from enable, high range, 1 mA
     - 5.81
     - 7.486
     - 9.455
     - us
     - max 20
     - model
   * - startup_current
     - Pass current with the EA at its rail and VOUT at 0.9 V
     - 26.65
     - 33.33
     - 47.27
     - mA
     - min 20, max 60
     - extracted core
   * - trim_step
     - Output step between trim codes adjacent in value, 2.2 V, 10 mA
     - 0.2196
     - 0.2228
     - 0.2775
     - %
     - min 0.15, max 0.35
     - extracted core
   * - trim_range
     - Output at code 0111 above code 0000, 2.2 V, 10 mA
     - 1.805
     - 1.832
     - 1.855
     - %
     - min 1.5
     - extracted core
   * - trim_range_low
     - Output at code 1000 below code 0000, 2.2 V, 10 mA
     - 1.847
     - 1.872
     - 1.894
     - %
     - min 1.8
     - extracted core
   * - trim_accuracy
     - Output error at the best trim code, 2.2 V, 10 mA, mean and 3 sigma of mismatch
     - -0.2355
     - -0.2133
     - 0.2474
     - %
     - min -0.25, max 0.25
     - extracted core
   * - pg_rise
     - Output at PG's rising edge, codes 0000, 0111 and 1000
     - 96.48
     - 96.59
     - 96.98
     - %
     - min 96, max 98
     - extracted core
   * - pg_fall
     - Output at PG's falling edge, codes 0000, 0111 and 1000
     - 94.38
     - 94.43
     - 94.94
     - %
     - min 94, max 96
     - extracted core
   * - pg_hysteresis
     - PG's rising threshold less its falling threshold
     - 1.93
     - 1.988
     - 2.231
     - %
     - min 1
     - extracted core
   * - pg_edges
     - PG edges through the overload and its release, one each way
     - 2
     - 2
     - 2
     -
     - min 2, max 2
     - extracted core
   * - pg_kick
     - Step at the VREF pin at a PG edge, driven through 10 kOhm
     - 0.2435
     - 0.4492
     - 0.4614
     - mV
     - max 1.3
     - extracted core
   * - pg_wake
     - PG's rise after the output is within 1 % of final at wake-up, 1 mA
     - 0.2837
     - 0.2955
     - 0.3652
     - us
     - max 1
     - extracted core
   * - pg_wake_early
     - PG before the output first passes 96 % of final at wake-up, 1 mA
     - 0.000865
     - 0.001058
     - 0.001347
     - V
     - max 0.1
     - extracted core
   * - pg_disabled
     - PG with EN low, input steady or ramped from 0
     - 2.237e-16
     - 0.0002958
     - 0.0006045
     - V
     - max 0.1
     - extracted core
   * - pg_rise_mismatch
     - Output at PG's rising edge, code 0000, every mismatch sample
     - 96.31
     - 96.31
     - 97.3
     - %
     - min 96, max 98
     - extracted core
   * - pg_fall_mismatch
     - Output at PG's falling edge, code 0000, every mismatch sample
     - 94.25
     - 94.25
     - 95.16
     - %
     - min 94, max 96
     - extracted core

.. electrical table end

The stretch row on PSRR at DC is missed at every corner, because the loop gain at 10 mA limits it (about 47 dB against 60 dB). The other stretch row, the input current with EN low at 85 C, is met.

Between bursts EN is low and the front end draws nothing, so the output droops only through the divider's 5 uA. The wake_after_gap row holds the wake-up from such a charged output: the output regulated, EN and the load off for 0.3 or 2 ms (5 to 16 mV and 77 to 105 mV of droop), then both back together, in both ranges at no load and at full load. The output comes within 1 % of its level before the gap in 4.57 us at worst (ss_cold, high range, 10 mA, 2 ms) and peaks at most 0.47 % above that level, at 1.813 V at worst (ff_hot, high range, no load, 2 ms). Gaps of 1 to 40 ms, the longest leaving about 0.6 V on the output, came within 1 % in 11.4 us at worst at the three corners and at ss, 85 C, 2.2 V, ff, 85 C, 2.2 V and ff, 0 C, 3.0 V, with a peak at most 0.71 % above the level before the gap (``signoff sim benches/crossings.toml wake_gap --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold --at range=0,1 --at load_share=0,1 --at t_gap=1e-3,5e-3,1e-2,4e-2``, extracted core, outside CI).

The crossings of process, input, temperature and passives that CI leaves out were run once with ``make crossings`` on the extracted core, with the short benches (regulate, wake, wake_gap, stability, load_step, psrr, bias_start, reenable, logic_level, trim and power_good). Every row of those benches is met there, except PSRR at DC, whose worst figure is 47.3 dB, and the low-range quiescent current with the pins at 1.2 and 0.5 V, which reaches 25.8 uA at tt with low passives, 3.0 V input and TRIM high. The peak input current after a short EN-low pulse under 10 mA reaches 44.4 mA at ff, 0 C and 3.0 V, inside the reenable_inrush row's 70 mA. The input supply must deliver this current for about 1 us after EN returns.

RANGE is a static pin. Changed under a 1 mA load, it moves the output by 21.8 to 25.6 mV from low to high range and by 11.1 to 13.2 mV back, and the output settles within 0.1 % of its new level in 2.43 us or less (``signoff sim benches/crossings.toml range_change --corner tt,ss_cold,ff_hot --at range=0,1``, extracted core).

5. Mode changes
---------------

The table gives the output's excursion, the change of its settled level and the settling time for each change of load or input in the high range. They were run once, outside CI, with ``make modes`` (``signoff sim benches/modes.toml BENCH --corner C`` for each bench and corner) on the extracted core. The settling time runs from the start of the 1 us edge to the last entry within 0.1 % of the new level. doc/modes.rst holds the full record.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - tt
     - ss_cold
     - ff_hot
   * - Load release, 10 to 0.1 mA: excursion, shift, settling
     - 9.7 mV, +9.7 mV, 1.08 us
     - 11.4 mV, +11.4 mV, 1.11 us
     - 9.2 mV, +9.2 mV, 1.12 us
   * - Load step, 0 to 10 mA
     - 14.9 mV, −14.8 mV, 0.69 us
     - 14.5 mV, −14.4 mV, 0.79 us
     - 19.2 mV, −19.1 mV, 0.56 us
   * - Input step, 2.2 to 3.0 V at 10 mA
     - 3.3 mV, +3.0 mV, 1.26 us
     - 3.4 mV, +3.4 mV, 1.30 us
     - 3.3 mV, +2.8 mV, 1.23 us
   * - Input step, 3.0 to 2.2 V at 10 mA
     - 3.6 mV, −3.0 mV, 1.25 us
     - 3.9 mV, −3.4 mV, 1.25 us
     - 3.6 mV, −2.8 mV, 1.24 us
   * - Input ramp from 0 over 1 ms, EN tied to VIN, 1 mA: output peak (limit 1.827 V)
     - 1.8000 V
     - 1.7988 V
     - 1.8026 V

In the input ramp the output rises with the input and ends regulated, and its peak is its final level. A released load leaves no overshoot, so its excursion equals its shift.

6. Typical characteristics
--------------------------

The curves below come from ``make plots``, which runs each bench afresh on the extracted core. Each plot names its run.

.. figure:: plots/wake.png

   Wake-up from EN at 1 us, high range, 1 mA, at tt, ss_cold and ff_hot (extracted core), with the model's wake-up at tt laid over.

.. figure:: plots/loop_gain.png

   Loop gain and phase at 10 mA and at no load, high range, ESR 20 mOhm, tt (extracted core).

.. figure:: plots/psrr.png

   PSRR against frequency, high range, 10 mA, 2.5 V input, at the three corners (extracted core).

.. figure:: plots/load_step.png

   Output for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input, at the three corners (extracted core).

.. figure:: plots/accuracy.png

   Output error of each of 20 mismatch samples at 2.2 V input and 10 mA, at the three corners (extracted core).

7. Model
--------

model/fusrail_ldo.sv is a real-number SystemVerilog model of VOUT and the input current against EN, RANGE, the load current and VIN, for the chip's own simulations. It runs in Icarus (``iverilog -g2012``) and Verilator (``--binary --timing``) with a fixed step of 10 ns and no construct of either simulator's own. Its ports are given below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Port
     - Direction
     - Type
     - Meaning
   * - en
     - input
     - logic
     - EN pin
   * - range
     - input
     - logic
     - RANGE pin, 1 for the high range
   * - vin
     - input
     - real
     - input voltage (V)
   * - iload
     - input
     - real
     - load current drawn from VOUT (A)
   * - vout
     - output
     - real
     - output voltage (V)
   * - iin
     - output
     - real
     - input current (A)

The model holds one equation for each effect, listed below with the parameters that it takes.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Effect
     - Equation
     - Parameters
   * - Bias start
     - the pass device stays off until EN has been high for T_START
     - T_START
   * - Start-up current
     - I_START + DI_DVIN (VIN − VIN_FIT) + DI_DVOUT (VOUT − 0.9 V), the buffer's ceiling times the mirror ratio
     - I_START, DI_DVIN, DI_DVOUT
   * - Dropout
     - (VIN − VOUT) / R_ON
     - R_ON
   * - Regulated level
     - V_REG − DV_LOAD (ILOAD / I_FIT)^P_LOAD + K_LINE (VIN − VIN_FIT), for each range
     - V_REG, DV_LOAD, P_LOAD, K_LINE
   * - Loop
     - the load and divider current plus G (target − VOUT), with G = G_LOOP (max(IPASS, I_FIT) / I_FIT)^0.5
     - G_LOOP, I_FIT
   * - Pass current
     - the loop's current, held between zero and the lesser of the start-up and dropout currents
     -
   * - Output
     - C_OUT dVOUT/dt = IPASS − ILOAD − VOUT / R_DIV
     - R_DIV, C_OUT
   * - Input current
     - IPASS (1 + K_DRIVE) + IQ of the range, or I_OFF with EN low
     - K_DRIVE, IQ, I_OFF

The load folds back below 0.2 V at VOUT, as the benches' load does. With EN low the pass device is off and VOUT decays through the divider and the load. C_OUT, the output capacitor, is a parameter and defaults to 100 nF. G_LOOP is 2π times the loop's crossover times 100 nF, so the model's crossover scales with the user's C_OUT.

The parameters are fitted at each corner by model/fit.tcl from short block runs through the same netlists that sign-off simulates. The gate buffer and pass device run with the EA at its rail and VOUT forced (start delay, start-up current and its slopes, on-resistance). Operating points of the whole regulator at no load, a tenth of full load and full load, at two inputs, give the regulated levels, load and line regulation, driver share, quiescent and disabled current. The divider runs alone, and the loop gain is taken at full load in each range. A circuit that cannot hold its full load at the corner is fitted at the largest of a half or a quarter of it that it holds, and the fit file says so. ``make model CORNER=ss TEMP=0 RANGE=hi`` fits at that corner, runs the model and the transistors' wake-up, and prints both, each marked model or extracted core. The fit file it writes, build/model/CORNER_TEMP_RANGE/.../fusrail_ldo_fit.svh, is found on the include path of the model.

The table gives the fitted parameters at the three corners from ``signoff run signoff/fusrail.toml``, extracted core, and the model's wake-up against the transistors'.

.. model table begin

Generated by ``tclsh scripts/datasheet.tcl`` from ``signoff run signoff/fusrail.toml``: the fit and the model bench at each corner (extracted core). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 14 17 17 18

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - VIN_FIT
     - V
     - 2.5
     - 2.2
     - 3
   * - T_START
     - s
     - 1.911e-06
     - 2.403e-06
     - 1.929e-06
   * - I_START
     - A
     - 0.03323
     - 0.02651
     - 0.04721
   * - DI_DVIN
     - A/V
     - 0.007878
     - 0.007592
     - 0.009502
   * - DI_DVOUT
     - A/V
     - -0.005875
     - -0.005438
     - -0.006744
   * - R_ON
     - Ohm
     - 9.062
     - 9.849
     - 8.079
   * - V_REG_LO
     - V
     - 1.805
     - 1.804
     - 1.809
   * - V_REG_HI
     - V
     - 1.806
     - 1.805
     - 1.812
   * - DV_LOAD_LO
     - V
     - 0.01399
     - 0.01591
     - 0.01482
   * - DV_LOAD_HI
     - V
     - 0.0122
     - 0.01402
     - 0.01551
   * - P_LOAD_LO
     - 1
     - 0.3922
     - 0.3753
     - 0.3505
   * - P_LOAD_HI
     - 1
     - 0.3464
     - 0.3902
     - 0.2115
   * - K_LINE_LO
     - V/V
     - 0.001023
     - 0.001835
     - 0.002072
   * - K_LINE_HI
     - V/V
     - 0.001285
     - 0.001927
     - 0.004649
   * - G_LOOP_LO
     - A/V
     - 0.2053
     - 0.1825
     - 0.2111
   * - G_LOOP_HI
     - A/V
     - 1.302
     - 1.036
     - 1.506
   * - I_FIT_LO
     - A
     - 0.001
     - 0.001
     - 0.001
   * - I_FIT_HI
     - A
     - 0.01
     - 0.01
     - 0.01
   * - R_DIV
     - Ohm
     - 3.602e+05
     - 3.987e+05
     - 3.224e+05
   * - K_DRIVE
     - A/A
     - 0.0229
     - 0.02636
     - 0.01885
   * - IQ_LO
     - A
     - 1.515e-05
     - 1.177e-05
     - 2.149e-05
   * - IQ_HI
     - A
     - 8.129e-05
     - 6.147e-05
     - 0.0001185
   * - I_OFF
     - A
     - 3.138e-10
     - 2.487e-10
     - 3.884e-09
   * - t_wake_model_us
     - us
     - 7.486
     - 9.455
     - 5.81
   * - t_wake_transistor_us
     - us
     - 7.541
     - 9.554
     - 5.878
   * - wake_error_pct
     - %
     - 0.7377
     - 1.039
     - 1.155

.. model table end

The model's wake-up agrees with the transistors' within 1.2 % in the high range at the three corners, against 15 % allowed. In the low range at 1 mA, ``make model CORNER=tt TEMP=27 RANGE=lo`` and the same at ss, 0 C and ff, 85 C gave 1.24, 1.30 and 1.45 % (extracted core). The model is not compared with the transistors on any other figure in CI. At tt its output at 1 mA is 1.8000 V and its input current 1.109 mA (``make model CORNER=tt TEMP=27 RANGE=hi``), and the transistors' operating point at the same load gives the same values to the digits shown (regulate_dc with the input current printed, a scratch copy of the deck, extracted core).

The model's testbench, model/fusrail_ldo_tb.sv, checks the wake-up against its own equation, both ranges at full load within 1.5 %, a load step, EN low and high again, and 100 EN pulses over 10 ms, a record too long for the transistors. It fails on any X or NaN at VOUT. ``make model-test`` runs it in Icarus and Verilator on a fresh fit at tt.

8. Layout of the core
---------------------

The core, fusrail_core, holds the input stages, the bias and the EA in about 146 um by 204 um (29729 um²), with every port labelled on metal4 at its west edge, which faces the gate buffer and the divider. ``make layout`` draws it in Magic from the kit's device generators and ``make pex`` extracts it with capacitance only. The input pair is a common-centroid cross-quad with dummies, the fold sources and both cascode pairs are interdigitated with dummies, each reference diode sits beside the devices that copy it, and every guard ring is strapped on metal1 and tied at its corners. ``signoff run signoff/fusrail_core.toml`` finds no violation in the kit's KLayout deck or Magic's full rules and an LVS match, and holds the EA's first pole into the gate buffer's driver at 0.8 MHz or more (0.926 MHz at worst, extracted). doc/blocks/fusrail_core.rst gives the arrangement and the parasitics.

.. figure:: plots/fusrail_core_layout.png

   Layout of fusrail_core (``make layout-png``).

9. Verification summary
-----------------------

The table lists the runs behind this datasheet and what each covers.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Run
     - Coverage
   * - ``signoff run signoff/fusrail.toml``
     - every row of the specification and the project's own rows at tt, ss_cold and ff_hot on the extracted core, the model bench, and the planted faults in the regulator's netlists (three entries for two slips); it ends SIGNOFF PASS
   * - ``signoff run signoff/fusrail_core.toml``
     - DRC, LVS and extraction of the core, its EA pole row, and the layout fault
   * - ``make test``
     - the project's tests of its measures, scripts and model, then both sign-off runs (CI)
   * - ``make crossings``
     - the short benches at seven crossings of process, input, temperature and passives, and RANGE changes, outside CI (doc/crossings.rst)
   * - ``make modes``
     - the mode changes of section 5, outside CI (doc/modes.rst)
   * - ``make plots``
     - the curves of section 6, outside CI

The planted faults are patches applied to a copy, each a slip a designer could make. The table gives each fault and the check that catches it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Caught by
   * - Start-up injector's pull-up gated by EN in place of ENB
     - the bias_start row
   * - Mirror diode typed four times too wide
     - the wake_up row on the transistors, and the model_wake_time row through the fit
   * - Cross-quad's INP diagonal on the FB gate
     - LVS of the core

Offsets are quoted untrimmed. The gate buffer, pass device, divider and power-good comparator are not drawn, so their wiring is estimated, and the connection from the core to them is not extracted.
