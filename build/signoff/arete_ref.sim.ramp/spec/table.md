| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply crossing 1.08 V on a 10 us ramp to VREF within 1% of its final value, extracted PTAT core | at most 200 | 17.823 | us | tt sel=1 | 13.171 | 17.823 | met on the schematic |
