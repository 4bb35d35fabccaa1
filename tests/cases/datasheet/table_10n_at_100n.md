| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop voltage gain at 1 Hz, Ib = 10 nA, inputs and output at VDD/2, 1 pF load | at least 40 | 63.13 | dB | ff ib=100n temp=125 vdd=2.2 | 63.13 | 71.298 | met |
