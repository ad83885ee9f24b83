| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 28.575 | ppm/C | ff_hot sel=1.0 | 21.863 | 28.575 | met on the schematic |
| drift_typical | at most 50 | 28.575 | ppm/C | ff_hot sel=1.0 | 21.863 | 28.575 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.28365 | % | ff_hot sel=0.0 | 0.27893 | 0.28365 | met on the schematic (stretch) |
