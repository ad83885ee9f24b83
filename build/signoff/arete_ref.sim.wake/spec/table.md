| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit woken from power-down, settled VREF against its tap's 0.6 or 0.7 V | at least -5, at most 5 | 2.1079 | % | ff_hot sel=1 temp=0 vdd=1.32 | 1.2448 | 2.1079 | met on the schematic |
| whole circuit woken from power-down, settled VREF against its tap's 0.6 or 0.7 V | at least -5, at most 5 | 2.0277 | % | ff_hot sel=1 | 1.6366 | 2.0277 | met on the schematic |
| enable to VREF within 1% of its final value, 1 pF load, extracted PTAT core | at most 200 | 11.722 | us | ff_hot sel=0 | 10.925 | 11.722 | met on the schematic |
