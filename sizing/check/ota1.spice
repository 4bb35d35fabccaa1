* One-stage amplifier from the array primitives: NMOS pair, PMOS mirror load
.subckt ota1 INP INN OUT TAIL VDD VSS
xpair mirror OUT INP INN TAIL VSS pair_n
xload mirror OUT VDD mirror_p
.ends ota1
