| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band frequency (schematic) | at most 3 | 3.1 | GHz | ff | 2.2248 | 3.1 | missed on the schematic |
