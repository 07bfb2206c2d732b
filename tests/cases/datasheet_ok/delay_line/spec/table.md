| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vctrl at which the drawn line spans 6.25 ns (extracted line) | at least 0.4, at most 1.4 | 0.849 | V | ff | 0.849 | 0.916 | met |
