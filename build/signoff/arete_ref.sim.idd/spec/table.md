| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enabled, settled, from a transient | at most 1.8 | 0.81826 | uA | tt | 0.81826 | 0.81826 | met on the schematic |
