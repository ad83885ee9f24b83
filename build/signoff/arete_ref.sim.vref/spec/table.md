| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 8.3541 | ppm/C | tt sel=0 | 6.748 | 8.3541 | met on the schematic |
| drift_typical | at most 50 | 8.3541 | ppm/C | tt | 8.3541 | 8.3541 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.31935 | % | tt | 0.31935 | 0.31935 | met on the schematic (stretch) |
