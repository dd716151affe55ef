| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at 10 fC | at least 52.2, at most 70.6 | 53.871 | mV/fC | ss ileak=1e-10 | 53.871 | 68.069 | met on the schematic |
| Equivalent noise charge at 1 nA, stretch goal | at most 200 | 239.98 | e | ff ileak=1e-09 | 230.09 | 239.98 | missed on the schematic (stretch) |
| Charge into SUM against 20 times the input | at most 0.5 | 2.6024 | % | ss | 1.91 | 2.6024 | missed on the schematic |
| Bias start-up after enable | at most 25 | 1.9677 | us | tt | 1.598 | 1.9677 | met on the schematic |
| Change of gain from 0.1 to 1 nA, with mismatch | at most 3 | 1.4021 | % | tt sample 2 | 0.28616 | 1.4021 | met on the schematic |
