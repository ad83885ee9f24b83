| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.6 V tap, least VREF over 0-70 C and 1.08-1.32 V, mean - 3 sigma of mismatch samples | at least 0.57 | 0.58708 | V | tt, 3sigma of 100 samples | 0.58708 | 0.6147 | met on the schematic |
| 0.6 V tap, greatest VREF over 0-70 C and 1.08-1.32 V, mean + 3 sigma of mismatch samples | at most 0.63 | 0.6176 | V | tt, 3sigma of 100 samples | 0.58949 | 0.6176 | met on the schematic |
| box method over 0-70 C at the corner's supply, extracted PTAT core | at most 150 | 8.3541 | ppm/C | tt sel=0 | 6.748 | 8.3541 | met on the schematic |
| drift_typical | at most 50 | 8.3541 | ppm/C | tt | 8.3541 | 8.3541 | met on the schematic (stretch) |
| VREF change from 1.08 to 1.32 V, as a share of VREF | at most 1 | 0.31935 | % | tt | 0.31935 | 0.31935 | met on the schematic (stretch) |
