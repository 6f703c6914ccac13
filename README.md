# fusrail

fusrail is a 1.8 V low-dropout regulator hard macro for SKY130. It runs from a 2.2 to 3.0 V input, is stabilised by a 100 nF off-chip capacitor behind a pad and a 2 nH bond wire, and wakes from enable to regulation in under 20 us. A pin selects a low range (0 to 1 mA, least bias) or a high range (0 to 10 mA). It powers the receive front end of an optical-link chip, whose TIA and limiting amplifier are powered only while a burst is expected. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a MIM capacitor of the kit.

## 1. Block diagram

The error amplifier compares the 1.2 V reference with 2/3 of the output and steers a current-mode buffer, which mirrors its driver current at 1:50 into the gate of the PMOS pass device. The bias and the error amplifier form the core, which is drawn in Magic and simulated as extracted (doc/blocks/fusrail_core.rst). The bias starts on a kick driven from EN, a level-sensing injector that ends once the unit current is up, so neither an EN edge nor a short EN-low pulse can overdrive the gate buffer's start-up current.

```
 VIN ─────────┬───────────────────────────┬──────────────────┐
              │                           │                  │
 EN ──▶ fusrail_bias ── NBIAS PBIAS ──┐   │ diode 1:50        │
        beta multiplier, enable kick  │   │                   │
 RANGE ──────────────────────────┐    ▼   ▼                   ▼
 VREF ─(10 kOhm off chip)─▶ + fusrail_ea ── EAOUT ─▶ fusrail_gate_buffer ── GATE ─▶ fusrail_pass
                         ┌─▶ −  folded cascode                                          │
                         │                                                              ▼
                         └── FB ── fusrail_divider ◀──────────────────────────────── VOUT ─▶ load, pad, 2 nH, 100 nF
 └──── fusrail_core = fusrail_bias + fusrail_ea ────┘
```

The pins are listed in the table below.

| Pin   | Direction | Range        | Function                                   |
|-------|-----------|--------------|--------------------------------------------|
| VIN   | supply    | 2.2 to 3.0 V | input supply                               |
| VSS   | ground    | 0 V          | ground and substrate                       |
| EN    | input     | VSS or VIN   | high enables the regulator                 |
| RANGE | input     | VSS or VIN   | low selects 0 to 1 mA, high 0 to 10 mA     |
| VREF  | input     | 1.2 V        | reference, driven through 10 kOhm          |
| VOUT  | output    | 1.8 V        | regulated output                           |

## 2. Results

The table gives the worst figure of each row at tt (2.5 V, 27 C), ss_cold (2.2 V, 0 C) and ff_hot (3.0 V, 85 C), over the row's conditions, from one run of `signoff run signoff/fusrail.toml`. That run simulates the core's layout as extracted by Magic, with the schematic gate buffer, pass device and divider. The model rows come from the real-number model, fitted at the same corner from block runs on the same netlists. The accuracy row is the mean and 3 sigma of 20 mismatch samples, and the ceiling row 3 sigma low of 20 samples at tt. The quiescent rows hold at tt alone, as the specification states them. A dash marks a corner where the row is not run. [doc/datasheet.rst](doc/datasheet.rst) gives the same rows with their minimum, typical and maximum, the mode changes, the curves and the model.

<!-- results table begin -->
<!-- results table end -->

All binding rows and the project's own rows are met. The stretch row on PSRR at DC is missed, because the loop gain at 10 mA limits it. The same benches were run once at the crossings of process, input, temperature and passives that CI leaves out, on the extracted core, and met every row but that stretch row (doc/crossings.rst, `make crossings`). Rows not met and parts not yet built stand in [signoff/pending](signoff/pending), which CI prints. The design review (doc/design_review.rst) gives the faults found in the plan and in the first cut, with the rows that cover them.

## 3. Set-up and test

The project needs `signoff`, the sign-off command of this machine, with ngspice, Tcl, GNU make, patch, Magic, Icarus Verilog and Verilator, and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages of Tcl, make, patch, ngspice, Icarus (`iverilog`) and Verilator where they are missing, and `make plots` installs gnuplot (`gnuplot-nox`). `signoff` judges every figure against the locked limits in `signoff/fusrail.limits.toml`, and only its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in the open items.

```
.ci/run       # installs missing packages, prints signoff/pending, runs make test
make test     # the project's own tests, then signoff run on every configuration in signoff/
```

`make sim CORNER=tt TEMP=27 RANGE=hi` runs the wake-up and regulation transient at one corner (tt, ss or ff), temperature (0 to 85 C) and range (hi or lo) and prints its figures. `make layout` draws the core with Magic from the kit's device generators and writes build/gds/fusrail_core.gds, and `make pex` extracts it into build/extracted/fusrail_core.spice. `make layout-png` redraws the picture of the layout in doc/plots. `make crossings` runs the short benches once at the crossings and RANGE changes under load, outside CI, and rewrites doc/crossings.rst. `make model CORNER=ss TEMP=0 RANGE=hi` fits the real-number model at that corner, runs it in Icarus and runs the transistors' wake-up, and prints both wake-up times, each marked model or extracted core, with the path of the fit file. `make model-test` runs the model's self-checking testbench in Icarus and Verilator on a fresh fit at tt. Outside CI, `make modes` runs the load and input changes of the datasheet and rewrites doc/modes.rst, `make plots` redraws the datasheet's curves in doc/plots from fresh runs, and `make datasheet` writes the tables of doc/datasheet.rst and the results table above from the last `signoff run signoff/fusrail.toml`.

The drawn core has its own configuration, `signoff/fusrail_core.toml`, which checks DRC in both of the kit's decks, LVS against cells/fusrail_core.spice with its two children, and one row on the extracted core alone: the first pole of the EA output into the gate buffer's driver, at least 0.8 MHz in both ranges at every corner (0.94 MHz at worst). In `signoff/fusrail.toml` the core is one leaf with its layout, so every row of the regulator runs on the extracted core. The planted faults are patches that the faults check applies to a copy. The input cross-quad's INP diagonal on the FB gate is caught by LVS in the core's configuration. In the regulator's, the start-up injector's pull-up gated by EN instead of ENB is caught by the bias_start row, and the gate buffer's mirror diode typed four times too wide is caught twice, by the wake_up row on the transistors and by the model's own wake-up row through the fit.

## 4. Files

The project is laid out by view, as the table shows.

| Path     | Contents                                                         |
|----------|------------------------------------------------------------------|
| cells/   | one SPICE subcircuit a file, the core and the top level          |
| benches/ | ngspice testbenches, the shared board fixture, the Tcl measures  |
| signoff/ | sign-off configuration, locked limits, open items                |
| tests/   | project tests, cases written here, planted test bugs             |
| model/   | real-number model, its testbench, fit script and fit decks       |
| doc/     | datasheet, design review, block notes, failure notes, plots      |
| layout/  | the Magic script that draws the core                             |
| scripts/ | the Tcl behind the make targets, the plots' gnuplot scripts      |
