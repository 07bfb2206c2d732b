| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failed checks of the logic bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| vctrl below the supply after the preset (start-up bench) | at most 10 | 0.001 | mV | tt | 0.001 | 0.001 | met on the schematic |
