| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enabled, settled, from a transient | at most 1.8 | 1.2049 | uA | ff_hot | 1.2049 | 1.2049 | met on the schematic |
| supply current with en low, from a transient after the enabled phase | at most 10 | 51.534 | nA | ff_hot | 51.534 | 51.534 | missed on the schematic |
| power-down current printed at every corner against the typical budget | at most 10 | 51.534 | nA | ff_hot | 51.534 | 51.534 | missed on the schematic (stretch) |
| current drawn by the start-up once the reference is live | at most 5 | 12.22 | nA | ff_hot | 12.22 | 12.22 | missed on the schematic |
