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

The table gives the worst figure of each row over tt, ss_cold and ff_hot (the quiescent rows at tt alone, as the specification states them), with the corner where it falls. The extracted-core column comes from `signoff run signoff/fusrail.toml`, which simulates the core's layout as extracted by Magic with the schematic gate buffer, pass device and divider. The schematic column comes from `signoff sim signoff/fusrail.toml regulate wake stability load_step psrr quiescent bias_start standby reenable ceiling accuracy --corner tt,ss_cold,ff_hot --schematic`, the whole regulator as netlists with estimated wire loads. The accuracy and ceiling rows are 3 sigma of 20 mismatch samples. The model is not built yet.

| Row | Limit | Schematic | Extracted core |
|-----|-------|-----------|----------------|
| Regulated output, 1 mA, both ranges, typical corner | at least 1.773, at most 1.827 V | 1.797 to 1.806 V at tt | 1.797 to 1.807 V at tt |
| Regulated output, 1 mA, both ranges | at least 1.773, at most 1.827 V | 1.795 to 1.808 V | 1.795 to 1.809 V |
| Enable to within 1 % of final, high range, 1 mA | at most 20 us | 8.622 us at ss_cold | 8.718 us at ss_cold |
| Output error at 2.2 V input and 10 mA, mean and 3 sigma of mismatch | at least -1.5, at most 1.5 % | -0.6795 % at ss_cold | -0.6195 % at ss_cold |
| Loop phase margin, low range, 0 to 1 mA, ESR 20 to 100 mOhm | at least 45 deg | 75.19 deg at ff_hot | 72.25 deg at ff_hot |
| Loop phase margin, high range, 0 to 10 mA, ESR 20 to 100 mOhm | at least 45 deg | 74.89 deg at ff_hot | 70.95 deg at ff_hot |
| Undershoot for a 0.1 to 10 mA load step in 1 us, high range, 2.5 V input | at most 100 mV | 10.14 mV at ss_cold | 10.53 mV at ss_cold |
| PSRR at 100 kHz, high range, 10 mA, 2.5 V input | at least 25 dB | 45.83 dB at ss_cold | 45.43 dB at ss_cold |
| Quiescent current, no load, high range | at most 120 uA | 84.31 uA at tt | 85.33 uA at tt |
| Quiescent current, no load, low range | at most 25 uA | 19.06 uA at tt | 19.15 uA at tt |
| Bias current at 90 % of final after enable or input is up | at most 2 us | 1.371 us at ff_hot | 0.9311 us at ff_hot |
| Model against transistors on wake-up time, same corner | at most 15 % | not built | not built |
| Input current with enable low, 85 C (stretch) | at most 1 uA | 0.003419 uA at ff_hot | 0.003612 uA at ff_hot |
| PSRR at DC, high range, 10 mA, 2.5 V input (stretch) | at least 60 dB | 47.59 dB at ss_cold (missed) | 47.38 dB at ss_cold (missed) |
| Loop gain margin to 1 GHz, high range, 10 mA, ESR 20 mOhm | at least 10 dB | 22.98 dB at ff_hot | 23.29 dB at ff_hot |
| Enable to the last entry within 1 % of final, no load, both ranges | at most 20 us | 8.723 us at ss_cold | 8.789 us at ss_cold |
| Output peak after EN is low for 0.2 or 2 us, high range, 10 mA | at most 1.827 V | 1.803 V at ff_hot | 1.808 V at ff_hot |
| Peak input current during wake-up, 1 mA, both ranges | at most 60 mA | 52.26 mA at ff_hot | 53.25 mA at ff_hot |
| Pass current ceiling over 10 mA at 1.8 V out, 2.2 V in, 3 sigma low | at least 1.5 | 1.861 at ss_cold | 2.171 at tt |
| Pass current with the EA at its rail and VOUT at 0.9 V | at least 20, at most 60 mA | 26.65 mA at ss_cold | 26.65 mA at ss_cold |

All binding rows and the project's own rows are met in both columns. The stretch row on PSRR at DC is missed, because the loop gain at 10 mA limits it. The same benches were run once at the crossings of process, input, temperature and passives that CI leaves out, on the extracted core, and met every row but that stretch row (doc/crossings.rst, `make crossings`). Rows not met and parts not yet built stand in [signoff/pending](signoff/pending), which CI prints. The design review (doc/design_review.rst) gives the faults found in the plan and in the first cut, with the rows that cover them.

## 3. Set-up and test

The project needs `signoff`, the sign-off command of this machine, with ngspice, Tcl, GNU make, patch and Magic, and the sky130A PDK under `$PDK_ROOT`. `signoff` judges every figure against the locked limits in `signoff/fusrail.limits.toml`, and only its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in the open items.

```
.ci/run       # installs missing packages, prints signoff/pending, runs make test
make test     # the project's own tests, then signoff run on every configuration in signoff/
```

`make sim CORNER=tt TEMP=27 RANGE=hi` runs the wake-up and regulation transient at one corner (tt, ss or ff), temperature (0 to 85 C) and range (hi or lo) and prints its figures. `make layout` draws the core with Magic from the kit's device generators and writes build/gds/fusrail_core.gds, and `make pex` extracts it into build/extracted/fusrail_core.spice. `make layout-png` redraws the picture of the layout in doc/plots. `make crossings` runs the short benches once at the crossings and RANGE changes under load, outside CI, and rewrites doc/crossings.rst. `make model` belongs to a part not built yet and stops with a message.

The drawn core has its own configuration, `signoff/fusrail_core.toml`, which checks DRC in both of the kit's decks, LVS against cells/fusrail_core.spice with its two children, and one row on the extracted core alone: the first pole of the EA output into the gate buffer's driver, at least 0.8 MHz in both ranges at every corner (0.94 MHz at worst). In `signoff/fusrail.toml` the core is one leaf with its layout, so every row of the regulator runs on the extracted core. Both configurations carry a planted fault: the input cross-quad's INP diagonal on the FB gate (caught by LVS), and the start-up injector's pull-up gated by EN instead of ENB (caught by the bias_start row).

## 4. Files

The project is laid out by view, as the table shows.

| Path     | Contents                                                         |
|----------|------------------------------------------------------------------|
| cells/   | one SPICE subcircuit a file, the core and the top level          |
| benches/ | ngspice testbenches, the shared board fixture, the Tcl measures  |
| signoff/ | sign-off configuration, locked limits, open items                |
| tests/   | project tests, cases written here, planted test bugs             |
| doc/     | design review, block notes, design failure notes, layout picture |
| layout/  | the Magic script that draws the core                             |
| scripts/ | the Tcl behind `make sim`, the layout picture                    |
