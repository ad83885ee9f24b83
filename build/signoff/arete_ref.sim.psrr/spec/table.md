| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply to VREF at 1 kHz | at least 30 | 43.304 | dB | tt sel=1 | 43.304 | 44.624 | met on the schematic |
