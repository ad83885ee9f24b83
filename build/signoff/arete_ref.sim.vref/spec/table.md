| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 28.087 | ppm/C | ff_hot sel=1 | 21.306 | 28.087 | met on the schematic |
| drift_typical | at most 50 | 21.306 | ppm/C | ff_hot | 21.306 | 21.306 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.38611 | % | ff_hot | 0.38611 | 0.38611 | met on the schematic (stretch) |
