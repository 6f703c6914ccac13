| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Enable to within 1 % of final, high range, 1 mA | at most 20 | 4.6743 | us | tt | met on the schematic |
