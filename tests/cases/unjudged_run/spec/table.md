| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row, judged | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |
| second row, met | at most 1 | 0.75 | V | tt | 0.75 | 0.75 | met on the schematic |
| third row, missed | at most 1 | 2 | V | tt | 2 | 2 | missed on the schematic |
| fourth row, a stretch \| missed | at most 1 | 3 | V | tt | 3 | 3 | missed (stretch) |
