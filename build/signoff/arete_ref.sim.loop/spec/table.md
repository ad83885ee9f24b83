| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the NTC generator's OTA loop | at least 45 | 66.618 | deg | ff_hot | 66.618 | 66.618 | met on the schematic |
