| Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|
| spread of the input gates' on-resistance | at most 150 | 9.2 | Ohm | met |
