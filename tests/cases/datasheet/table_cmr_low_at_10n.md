| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2 | at most 1 | 0.7415 | V | ss temp=-40 vdd=3.6 | 0.5116 | 0.7415 | met |
