| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz, 2 pF photodiode | at least 82 | 86.121 | dBohm | cold cd=2p | 86.121 | 86.121 | met on the schematic |
| inner eye | at least 80 | 173.7 | mV | cold | 173.7 | 173.7 | met on the schematic |
| inner eye | at least 80 | 173.7 | mV | cold | 173.7 | 173.7 | met on the schematic |
| bw_stretch | at least 45 | 41.2 | MHz | cold cd=2p | 41.2 | 41.2 | missed on the schematic (stretch) |
| core headroom | at least 50 | 144.8 | mV | cold | 144.8 | 144.8 | met on the schematic |
