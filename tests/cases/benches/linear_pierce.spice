* A linear stand-in of the Pierce block for the amplitude bench's own tests: a transconductor of
* 5 uS from XI into XO, 12 pF on each side, 1 GOhm from XO to XI and 100 MOhm on XO. Its resistance
* seen by the motional branch follows by hand (rocksalt.sizing.pierce.negative_resistance), and the
* nets that the bench probes are tied to fixed levels.
.subckt fake_ota G
Rcs cs G 1k
Ics G cs 1m
.ends fake_ota
.subckt pierce XI XO IBIAS VDD VSS
Gcore XO VSS XI VSS 5u
C1 XI VSS 12p
C2 XO VSS 12p
Rb XO XI 1G
Rl XO VSS 100Meg
Rsig VSIG VSS 1k
Rref VREF VSS 1k
Rxf XF VSS 1k
Rib IBIAS VSS 1k
xreg VSS fake_ota
.ends pierce
