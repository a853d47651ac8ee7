| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band frequency (schematic) | at most 3 | 3.1 | GHz | ff | 2.2248 | 3.1 | missed on the schematic |
| Power at 4.0 GHz (schematic) | at most 30 | 7.5763 | mW | tt | 7.5763 | 7.5763 | met on the schematic |
