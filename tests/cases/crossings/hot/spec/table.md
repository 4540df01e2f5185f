| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz, 2 pF photodiode | at least 82 | 80.5 | dBohm | hot cd=2p | 80.5 | 80.5 | missed on the extracted layout |
| inner eye | at least 80 | 290.1 | mV | hot | 290.1 | 290.1 | met on the extracted layout |
| inner eye | at least 80 | 290.1 | mV | hot | 290.1 | 290.1 | met on the extracted layout |
| bw_stretch | at least 45 | 96.1 | MHz | hot cd=2p | 96.1 | 96.1 | met on the extracted layout (stretch) |
| core headroom | at least 50 |  |  |  |  |  | not measured |
