| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply crossing 1.08 V on a 10 us ramp to VREF within 1% of its final value, extracted PTAT core | at most 200 | 9.0709 | us | ff_hot sel=0 | 6.7976 | 9.0709 | met on the schematic |
