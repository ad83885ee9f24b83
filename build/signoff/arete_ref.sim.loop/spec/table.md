| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the NTC generator's OTA loop | at least 45 | 15.41 | deg | tt | 15.41 | 15.41 | missed on the schematic |
