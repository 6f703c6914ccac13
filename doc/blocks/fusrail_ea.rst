fusrail_ea
==========

1. Design
---------

The error amplifier is an NMOS-input folded cascode. The input pair (INP on VREF, INN on FB) is 200 um² a side in two devices each, for about 0.6 mV of threshold sigma a device, and runs in weak inversion so that the tail node keeps its headroom at the slow corner. The pair folds into PMOS cascodes and a wide-swing NMOS cascode mirror. The low-range fold sources (52/4 um) and the mirror devices (100/4 um) are drawn at four times the area that their current needs, because each fold source carries nearly three times a pair device's current and multiplies its own mismatch into the input (failure note Low-range output spread from the fold sources). The cascodes keep the W/L that PCAS and NCAS are generated for, at L = 0.5 um, so that their drains add as little capacitance to OUT as possible. RANGE adds a second leg to the tail and to each fold source through series switches.

The output resistance is set by one string of eight res_high_po units of 76 kOhm each, which runs from OUT to VREP. Each range has its own replica of the driver. The high-range replica hangs on the tap RMID, two units from OUT, and the low-range replica on VREP at the end of the string. RANGE switches only the replicas' feet and current sources, because a switch inside the string would sit near 1.1 V at ss, 0 C and 2.2 V, where a thick-oxide NMOS gated from VIN does not turn on. Each replica sets the point where the string carries no current near the gate voltage that the driver needs at the range's full load, and the output error is the string current divided by the pair's transconductance.

The high-range replica is three units of 0.48/0.5 um in series fed with 1.8 uA, and the low-range replica is one device of 0.5/0.55 um fed with 0.21 uA from four copies of the PBIAS diode in series. With no load in low range the string draws most of the replica's current. The replica's 1/gm then lifts the EA gain to about 40 dB, so the no-load output settles in tens of microseconds, but the replica never cuts off. A replica that cuts off leaves OUT at several MOhm, and the EA pole then falls onto the loop crossover.

Two diode-connected NMOS devices hold OUT near 1.9 V in low range. Without them the slow low-range amplifier comes back from its rail too late at the end of wake-up, and VOUT overshoots by up to 27 mV at 1 mA, which only the divider current discharges. ENB clamps OUT to VSS while the regulator is disabled.

2. Ports
--------

The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - INP, INN
     - input
     - VREF and FB
   * - OUT
     - output
     - EAOUT, the gate of the buffer's driver
   * - NBIAS, PBIAS
     - input
     - unit-current gates for the tail, fold sources and replica sources
   * - NCAS, PCAS
     - input
     - cascode gates
   * - RANGEI
     - input
     - high selects the high range, at VIN level from the RANGE input stage
   * - ENB
     - input
     - high clamps OUT to VSS

3. Operating point
------------------

The figures in sections 3 to 6 were taken while the bias block was being redesigned, with the first cut's bias. With the present bias the EA's tail runs 5.6 % below its ratio at tt, 11 % at ss_cold and 7.4 % at ff_hot, and the fold sources within 9 %. The regulator's present figures, on the extracted core, are in the README and in doc/crossings.rst.

The table gives the EA's currents and output point at the typical corner, from the schematic, run with `signoff sim signoff/fusrail.toml ea_op --corner tt --schematic --at range=0,1 --at iload=0,1e-3,1e-2`. The plan's figures stand beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Low range
     - High range
     - Plan
   * - Tail current (uA)
     - 3.03
     - 27.4
     - 3 and 30
   * - Fold source, each side (uA)
     - 4.16
     - 36.1
     - 1 and 10
   * - Replica current (uA)
     - 0.215
     - 1.83
     - 0.2 and 2
   * - EA current, fold sources and replica (uA)
     - 8.5
     - 73.9
     - 5.2 and 52
   * - EA output at no load, 1 mA, 10 mA (V)
     - 0.505, 0.816
     - 0.505, 0.816, 1.089
     -
   * - Replica node at no load (V)
     - 0.625
     - 0.772
     -
   * - Replica node at full load (V)
     - 0.786
     - 1.080
     - EA output at half load

Each fold source supplies more than the whole tail, so that a fold node cannot collapse while the pair is steered hard during wake-up. The sources conduct only once PBIAS is down, while the tail draws its current as soon as NBIAS is up, so the bias pulls PBIAS down within about 0.5 us of EN (doc/blocks/fusrail_bias.rst, section 2). Without that pull both fold nodes fall onto the tail for 1.5 to 2 us and then throw OUT to its clamp, which overshoots a wake-up from a charged output. The low-range ratio is least at ss_cold, where 3.04 uA a side faces a 2.40 uA tail. The fold devices run at a small Vsd set by the PCAS margin and give less current than their ratio to the PBIAS diode.

4. Gain and stability
---------------------

The table gives the EA gain (EAOUT over the EA input, at 1 Hz), the loop crossover and phase margin from `signoff sim signoff/fusrail.toml stability --corner tt --schematic --at range=0 --at iload=0,1e-5,1e-4,1e-3 --at esr=0.02` and its high-range counterpart. The EA pole is the -3 dB point of the EA column that the same bench writes to stability.txt. Figures in parentheses were taken with the extracted core's wiring added to a working copy of the schematic (51 fF from OUT to VSS, 11 fF from OUT to FOLDB, 54 fF on RMID and on VREP, 25 fF on RH1 and on RL3).

.. list-table::
   :header-rows: 1

   * - Condition
     - EA gain (dB)
     - Crossover
     - EA pole
     - Phase margin (deg)
     - Plan
   * - Low range, no load
     - 40.4
     - 9.8 kHz
     - 288 kHz (126 kHz)
     - 82.2 (79.9)
     - 22 dB, 2 kHz, 85 deg
   * - Low range, 1 mA
     - 27.4
     - 355 kHz
     - 1.45 MHz (0.76 MHz)
     - 73.9 (64.4)
     - 22 dB, 0.27 MHz, EA pole 5 MHz, 80 deg
   * - High range, no load
     - 45.8
     - 18 kHz
     - 1.51 MHz (0.66 MHz)
     - 78.9 (78.1)
     - 32 dB, 6 kHz, 80 deg
   * - High range, 10 mA
     - 35.5
     - 2.26 MHz
     - 6.3 MHz (3.6 MHz)
     - 83.7 (75.5)
     - 32 dB, 2.9 MHz, EA pole 15 to 30 MHz, 60 deg

The rows phase_margin_low and phase_margin_high were run at every corner and crossing with the wiring added, over all their loads and both ESR values. The table gives the least phase margin of each (schematic, `signoff sim signoff/fusrail.toml stability --corner CORNER --schematic --at range=0` and `--at range=1`, with benches/crossings.toml for the crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Low range (deg)
     - High range (deg)
   * - tt
     - 64.4
     - 68.7
   * - ss_cold
     - 63.3
     - 67.8
   * - ff_hot
     - 65.1
     - 66.3
   * - ff_cold
     - 62.3
     - 68.8
   * - ss_hot
     - 65.6
     - 66.4
   * - ff_hot_low
     - 68.1
     - 72.4
   * - ss_cold_rc_low
     - 66.1
     - 67.1
   * - ff_hot_rc_high
     - 62.7
     - 69.3
   * - tt_rc_high
     - 63.2
     - 69.0
   * - tt_rc_low
     - 65.9
     - 68.4

Without the wiring the least figures at tt, ss_cold, ff_hot and ff_cold are 72.4 degrees in low range and 75.0 degrees in high range. The gain margin at high range, 10 mA and 20 mOhm is 21.7 dB at ff_hot without the wiring and 25.5 dB with it. With 20 mismatch samples (`--samples 20`) and the wiring, the low range keeps 55.7 degrees at ff_cold and 1 mA, and its no-load EA gain stays below 44 dB.

5. Accuracy
-----------

The table compares the accuracy budget of the plan with the accuracy bench at 2.2 V and 10 mA in high range (schematic, `signoff sim signoff/fusrail.toml accuracy --corner CORNER --schematic --samples 0 --at vdd=2.2`). The swing term is VOUT at half load less VOUT at full load, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Plan
   * - Mean error, no mismatch (%)
     - -0.16
     - -0.22
     - 0.00
     - 0.55 with the offset
   * - EA output swing from half load (mV)
     - 175
     - 187
     - 140
     -
   * - Swing term at VOUT (%)
     - 0.26
     - 0.28
     - 0.19
     - 0.45
   * - EA share of the output sigma (mV)
     - 2.9
     - 2.8
     - 3.2
     - 3.6 for the whole offset

The EA share is the sigma over the 20 samples of the difference between a normal run and one in which every EA instance carries mult=1e12 in a working copy, because the kit uses mult only in its mismatch term. The first cut gives 2.9 mV at tt in the same way. The input-referred share at tt is 1.9 mV, against the plan's 2.4 mV.

With 20 samples (`--samples 20`) the accuracy row is not yet measured, because one sample at tt and two at ss_cold leave regulation at 10 mA and 2.2 V through the driver's current cap (C1 of the review). The other samples give a mean of -0.33 % and a sigma of 0.35 % at tt (3 sigma at -1.38 %), -0.37 % and 0.37 % at ss_cold (-1.47 %), and -0.07 % and 0.17 % at ff_hot over all 20 (-0.58 %). The other blocks carry 5.8 mV of the 6.3 mV output sigma at tt.

The regulated output at 1 mA and with no load is given below, from the regulate bench and the ea_op bench at 2.5 V (schematic, `signoff sim signoff/fusrail.toml regulate --corner CORNER --schematic --at range=0,1`).

.. list-table::
   :header-rows: 1

   * - Output (V)
     - tt
     - ss_cold
     - ff_hot
   * - Low range, 1 mA
     - 1.7973
     - 1.7957
     - 1.8003
   * - High range, 1 mA
     - 1.8058
     - 1.8045
     - 1.8084
   * - Low range, no load
     - 1.8107
     - 1.8093
     - 1.8151
   * - High range, no load
     - 1.8107
     - 1.8089
     - 1.8175

At the crossings the low range at 1 mA lies between 1.7956 V (ff_hot_low) and 1.7987 V (ff_hot_rc_high), and with no load the output is at most 1.8168 V. These figures predate the divider's present set point, which lowers every output by 0.33 %.

The load regulation of each range is given below at the operating point, from the regulate_dc bench on the extracted core with the present divider (`signoff sim signoff/fusrail.toml regulate_dc --samples 0 --at iload=0,1e-4,1e-3,1e-2 --at range=0,1`, input at the corner's own voltage). A transient settles too slowly at no load to give these figures, because the loop's crossover there lies near 1 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - High range, output at no load (V)
     - 1.8060
     - 1.8050
     - 1.8126
   * - High range, output at 10 mA (V)
     - 1.7938
     - 1.7910
     - 1.7971
   * - High range, 0 to 10 mA (mV/mA)
     - 1.22
     - 1.40
     - 1.55
   * - High range, 0.1 to 10 mA (mV/mA)
     - 0.98
     - 1.15
     - 0.93
   * - Low range, output at no load (V)
     - 1.8051
     - 1.8045
     - 1.8092
   * - Low range, output at 1 mA (V)
     - 1.7911
     - 1.7886
     - 1.7943
   * - Low range, 0 to 1 mA (mV/mA)
     - 14.0
     - 15.9
     - 14.9

The rows accuracy_no_load and accuracy_low_range hold these outputs within 1.5 % of 1.8 V at 3 sigma of 20 mismatch samples at every corner.

6. Regulator rows
-----------------

The table gives the worst figure of the other rows that the EA bears on, over tt, ss_cold and ff_hot and, where stated, the crossings (schematic, `signoff sim signoff/fusrail.toml BENCH --corner CORNER --schematic`, with benches/crossings.toml for the crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - iq_low
     - 25 uA
     - 19.6 uA
     - tt
   * - iq_high
     - 120 uA
     - 85.0 uA
     - tt
   * - wake_up
     - 20 us
     - 7.0 us
     - ss_cold
   * - wake_no_load
     - 20 us
     - 7.3 us
     - ff_hot_low, low range
   * - undershoot
     - 100 mV
     - 9.5 mV
     - ff_hot
   * - psrr_100k
     - 25 dB
     - 43.6 dB
     - ss_cold
   * - regulate
     - 1.773 to 1.827 V
     - 1.7956 V
     - ff_hot_low, low range

At the end of wake-up in low range at 1 mA, VOUT rises at most 9.6 mV above its final value (ss_hot), which is inside the 1 % band of the wake-up rows.

7. Budget misses
----------------

* The EA draws 8.5 uA in low range and 74 uA in high range against the plan's 5.2 and 52 uA, because each fold source supplies more than the whole tail. Both quiescent rows hold.
* The EA pole at 1 mA in low range is 1.45 MHz, and 0.76 MHz with the wiring, against the plan's 5 MHz. The low range keeps at least 62 degrees of phase margin because its crossover stays near 0.35 MHz.
* The EA gain is 5 dB above the plan in low range at 1 mA and 3.5 dB above it in high range at 10 mA, and the crossovers at no load are higher than planned. The extra gain holds the full-load error within 0.22 % at every CI corner.
