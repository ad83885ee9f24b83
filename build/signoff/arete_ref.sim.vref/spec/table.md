| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 8.3337 | ppm/C | tt sel=0 | 5.9559 | 8.3337 | met on the schematic |
| drift_typical | at most 50 | 8.3337 | ppm/C | tt | 8.3337 | 8.3337 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.3193 | % | tt | 0.3193 | 0.3193 | met on the schematic (stretch) |
