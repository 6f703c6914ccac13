# fusrail

fusrail is a 1.8 V low-dropout regulator hard macro for SKY130. It runs from a 2.2 to 3.0 V input, is stabilised by a 100 nF off-chip capacitor behind a pad and a 2 nH bond wire, and wakes from enable to regulation in under 20 us. A pin selects a low range (0 to 1 mA, least bias) or a high range (0 to 10 mA). It powers the receive front end of an optical-link chip, whose TIA and limiting amplifier are powered only while a burst is expected. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a MIM capacitor of the kit.

## 1. Block diagram

The error amplifier compares the 1.2 V reference with 2/3 of the output and steers a current-mode buffer, which mirrors its driver current at 1:50 into the gate of the PMOS pass device. The bias and the error amplifier form the core, which is the part to be drawn.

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

## 2. Results at the typical corner

The table gives the worst figure of each row at tt (2.5 V, 27 C, or the row's own input), from the schematic with estimated wire loads, in the CI run of `signoff run signoff/fusrail.toml`. The core is drawn, but the regulator's rows still simulate its schematic, so no figure in this table comes from an extracted layout, and the model is not built yet.

| Row | Limit | Worst at tt | Source |
|-----|-------|-------------|--------|
| Regulated output, 1 mA, both ranges | 1.773 to 1.827 V | 1.7880 V (low range) | schematic |
| Wake-up to 1 %, high range, 1 mA | at most 20 us | 4.67 us | schematic |
| Wake-up to 1 %, no load, both ranges (project row) | at most 20 us | 9.75 us (low range) | schematic |
| Output error, 2.2 V, 10 mA, 3 sigma of 20 samples | -1.5 to 1.5 % | not measured: 2 samples leave regulation, the other 18 give -1.67 % | schematic |
| Phase margin, low range, 0 to 1 mA | at least 45 deg | 53.1 deg (no load) | schematic |
| Phase margin, high range, 0 to 10 mA | at least 45 deg | 73.0 deg (no load) | schematic |
| Gain margin to 1 GHz, high range, 10 mA (project row) | at least 10 dB | 27.5 dB | schematic |
| Undershoot, 0.1 to 10 mA in 1 us | at most 100 mV | 17.5 mV | schematic |
| PSRR at 100 kHz, 10 mA | at least 25 dB | 39.5 dB | schematic |
| Quiescent current, high range | at most 120 uA | 84.1 uA | schematic |
| Quiescent current, low range | at most 25 uA | 20.1 uA | schematic |
| Bias start after enable or input, six cases | at most 2 us | 0.126 us | schematic |
| Disabled input current at 85 C (stretch) | at most 1 uA | 0.0013 uA | schematic |
| PSRR at DC, 10 mA (stretch) | at least 60 dB | 39.7 dB, missed | schematic |
| Model against transistors on wake-up time | at most 15 % | not measured, no model yet | model |

The rows at ss_cold and ff_hot, and the rows not yet met, are in build/signoff/fusrail/spec/table.md after a run. Rows not met and parts not yet built stand in [signoff/pending](signoff/pending), which CI prints.

## 3. Set-up and test

The project needs `signoff`, the sign-off command of this machine, with ngspice, Tcl, GNU make, patch and Magic, and the sky130A PDK under `$PDK_ROOT`. `signoff` judges every figure against the locked limits in `signoff/fusrail.limits.toml`, and only its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in the open items.

```
.ci/run       # installs missing packages, prints signoff/pending, runs make test
make test     # the project's own tests, then signoff run on every configuration in signoff/
```

`make sim CORNER=tt TEMP=27 RANGE=hi` runs the wake-up and regulation transient at one corner (tt, ss or ff), temperature (0 to 85 C) and range (hi or lo) and prints its figures. `make layout` draws the core with Magic from the kit's device generators and writes build/gds/fusrail_core.gds, and `make pex` extracts it into build/extracted/fusrail_core.spice. `make layout-png` redraws the picture of the layout in doc/plots. `make model` belongs to a part not built yet and stops with a message.

The drawn core has its own configuration, `signoff/fusrail_core.toml`, which checks DRC in both of the kit's decks, LVS against cells/fusrail_core.spice with its two children, and one row on the extracted core alone (the NBIAS unit current, at least 0.5 uA at every corner).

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
