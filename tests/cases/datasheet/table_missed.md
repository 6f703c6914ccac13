| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to regulation | at most 20 | 22.8 | us | tt | 22.8 | 22.8 | missed on the schematic |
