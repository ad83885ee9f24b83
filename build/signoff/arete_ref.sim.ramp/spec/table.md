| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply crossing 1.08 V on a 10 us ramp to VREF within 1% of its final value, extracted PTAT core | at most 200 | 12.213 | us | ff_hot sel=0 | 11.79 | 12.213 | met on the schematic |
