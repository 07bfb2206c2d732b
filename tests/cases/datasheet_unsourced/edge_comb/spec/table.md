| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock from preset codes, every corner (transistor loop) | at most 1000 | 64.2 | ns | ff | 45.7 | 64.2 | met |
| Worst adjacent phase spacing error under mismatch | at most 40 | 22.2 | ps | ss sample 2 | 11.8 | 22.2 | met |
| Static phase error, reshaper bypassed, reported only | at most 40 | 51 | ps | ss | 0.17 | 51 | missed (stretch) |
| Lock from start-up, band search included (model) | at most 10 | 6.13 | us | ss | 6.13 | 6.13 | met |
| Random jitter, estimate (schematic) | at most 10 |  | ps |  |  |  | not measured |
| Failed checks of the logic bench | at most 0 | 0 | checks | tt | 0 | 0 | met |
| vctrl below the supply after the preset (start-up bench) | at most 10 | 0.002 | mV | ss | 0.001 | 0.002 | met |
| Extra or missing output pulses across a stop and restart (bench not built) | at most 0 | 0 | pulses | ff | 0 | 0 | met |
