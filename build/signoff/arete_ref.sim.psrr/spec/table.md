| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply to VREF at 1 kHz | at least 30 | 40.399 | dB | ff_hot sel=1 | 40.399 | 41.51 | met on the schematic |
