| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply to VREF at 1 kHz | at least 30 | 40.504 | dB | tt sel=1 | 40.504 | 41.84 | met on the schematic |
