| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to regulation | at most 20 | 8.7 | us | ss_cold | 5.3 | 8.7 | met on the schematic |
| Loop phase margin | at least 45 | 70.9 | deg | ff_hot range=1 | 70.9 | 80 | met on the schematic |
| Output error | at least -1.5, at most 1.5 | -0.62 | % | ss_cold | -0.62 | 0.39 | met on the schematic |
| PSRR at DC | at least 60 |  | dB |  |  |  | not measured |
