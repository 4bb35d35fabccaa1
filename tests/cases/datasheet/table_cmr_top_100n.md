| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2 | at most 0.1 | 0.04 | V | ss temp=-40 vdd=3.6 | 0 | 0.04 | met |
| VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 10 nA, output held at VDD/2 | at most 0.1 | 0.02 | V | tt temp=-40 vdd=2.2 | 0 | 0.02 | met |
