| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop voltage gain at 1 Hz, Ib = 100 nA, inputs and output at VDD/2, 1 pF load | at least 40 | 67.359 | dB | ss temp=-40 vdd=2.2 | 67.359 | 69.903 | met |
| Gm/Ib at Ib = 10 nA divided by Gm/Ib at Ib = 100 nA, output held at VDD/2 | at least 0.8696, at most 1.15 | 1.0261 |  | ss temp=-40 vdd=2.2 | 1.0117 | 1.0261 | met |
| input offset with device mismatch, Ib = 100 nA, inputs and output at VDD/2 | at most 6 | 1.8815 | mV | ss temp=-40 vdd=3.6, sigma of 40 samples | 1.8707 | 1.8815 | met |
| input offset without mismatch, Ib = 100 nA, inputs and output at VDD/2 | at least -3, at most 3 | 0.65306 | mV | ff temp=125 vdd=3.6 | 0.22802 | 0.65306 | met |
| least \|Iout\|/Ib with the input overdriven by 300 mV either way, Vout swept from 0.25 V to VDD - 0.25 V | at least 0.9 | 0.98837 |  | ss temp=-40 vdd=2.2 | 0.98837 | 0.99933 | met |
| current drawn from VDD divided by Ib, with Ib fed into IBIAS from a source that returns to VSS; the greater of balanced and overdriven input | at most 2.3 | 2.0099 |  | ff temp=125 vdd=3.6 | 1.9996 | 2.0099 | met |
| whole block including guard rings, 0.02 mm2 | at most 20000 | 13545 | um2 | the bounding box of ota | 13545 | 13545 | met |
| Gm from the AC bench against the slope at the origin of a tanh fitted to the DC sweep | at most 5 | 0.6653 | % | ss temp=-40 vdd=2.2 | 0.3115 | 0.6653 | met |
| largest difference between the Verilog-A model and the extracted netlist over the DC sweep, as a share of Ib | at most 5 |  | % |  |  |  | not measured |
| open-loop voltage gain at 1 Hz, Ib = 100 nA | at least 54 | 67.359 | dB | ss temp=-40 vdd=2.2 | 67.359 | 69.903 | met (stretch) |
| differential gain over gain from VDD, at 1 kHz, Ib = 100 nA | at least 60 | 72.533 | dB | ff temp=125 vdd=3.6 | 72.533 | 101.27 | met (stretch) |
| open-loop voltage gain at 1 Hz, Ib = 10 nA, inputs and output at VDD/2, 1 pF load | at least 40 | 63.13 | dB | ff temp=125 vdd=2.2 | 63.13 | 71.298 | met |
| least \|Iout\|/Ib at Ib = 10 nA with the input overdriven by 300 mV either way, Vout swept from 0.25 V to VDD - 0.25 V | at least 0.9 | 0.96701 |  | ff temp=125 vdd=3.6 | 0.96701 | 1.0001 | met |
| current drawn from VDD divided by Ib at Ib = 10 nA; the greater of balanced and overdriven input | at most 2.3 | 2.044 |  | ff temp=125 vdd=3.6 | 2.0062 | 2.044 | met |
| input offset with device mismatch, Ib = 10 nA, inputs and output at VDD/2 | at most 6 | 1.8984 | mV | ss temp=-40 vdd=3.6, sigma of 40 samples | 1.8898 | 1.8984 | met |
| lowest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2 | at most 1 | 0.7415 | V | ss temp=-40 vdd=3.6 | 0.641 | 0.7415 | met |
| lowest input common mode with Gm within 10% of its value at VDD/2, Ib = 10 nA, output held at VDD/2 | at most 1 | 0.6239 | V | ss temp=-40 vdd=3.6 | 0.5116 | 0.6239 | met |
| VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2 | at most 0.1 | 0 | V | ss temp=-40 vdd=3.6 | 0 | 0 | met |
| VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 10 nA, output held at VDD/2 | at most 0.1 | 0 | V | tt temp=-40 vdd=2.2 | 0 | 0 | met |
