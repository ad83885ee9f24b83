| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit woken from power-down, settled VREF against its tap's 0.6 or 0.7 V | at least -5, at most 5 | 1.9604 | % | ff_hot sel=1 temp=0 vdd=1.32 | 1.024 | 1.9604 | met on the schematic |
| whole circuit woken from power-down, settled VREF against its tap's 0.6 or 0.7 V | at least -5, at most 5 | 1.789 | % | ff_hot sel=1 | 1.3988 | 1.789 | met on the schematic |
| enable to VREF within 1% of its final value, 1 pF load, extracted PTAT core | at most 200 | 13.625 | us | ff_hot sel=0 | 13.395 | 13.625 | met on the schematic |
