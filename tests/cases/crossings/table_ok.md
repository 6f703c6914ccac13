| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to within 1 % of final, high range, 1 mA | at most 20 | 4.6743 | us | tt | 4.6743 | 4.6743 | met on the schematic |
| Output peak after EN is low for 0.2 or 2 us, high range, 10 mA | at most 1.827 | 1.8508 | V | tt iload=0.01 range=1 t_off=2e-07 | 1.8264 | 1.8508 | missed on the schematic |
| PSRR at DC, high range, 10 mA, 2.5 V input | at least 60 | 47.38 | dB | ss_cold vdd=2.5 | 47.38 | 48.79 | missed on the schematic (stretch) |
