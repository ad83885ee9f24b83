| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enabled, settled, from a transient | at most 1.8 | 0.76326 | uA | tt | 0.76326 | 0.76326 | met on the schematic |
| supply current with en low, from a transient after the enabled phase | at most 10 | 4.0292 | nA | tt | 4.0292 | 4.0292 | met on the schematic |
| power-down current printed at every corner against the typical budget | at most 10 | 4.0292 | nA | tt | 4.0292 | 4.0292 | met on the schematic (stretch) |
| current drawn by the start-up once the reference is live | at most 5 | 4.1794 | nA | tt | 4.1794 | 4.1794 | met on the schematic |
