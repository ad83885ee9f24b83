| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 7.979 | ppm/C | tt sel=0 | 6.3958 | 7.979 | met on the schematic |
| drift_typical | at most 50 | 7.979 | ppm/C | tt | 7.979 | 7.979 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.31932 | % | tt | 0.31932 | 0.31932 | met on the schematic (stretch) |
