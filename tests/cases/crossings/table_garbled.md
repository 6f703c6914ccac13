| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to within 1 % of final, high range, 1 mA | at most 20 | 4.67x | us | tt | 4.6743 | 4.6743 | met on the schematic |
