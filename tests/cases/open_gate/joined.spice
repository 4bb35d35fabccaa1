* The output device's gate reaches IN through two resistor pieces
.subckt mirror IN OUT VSS
X0 IN__t0 IN__t1 VSS__t0 VSS sg13_hv_nmos
+ w=4u l=10u
X1 OUT__t0 IN__t2 VSS__t1 VSS sg13_hv_nmos w=4u l=10u
R0 IN IN__t0 12.5
R1 IN IN__t1 30
R2 IN__n0 IN__t2 18
R3 IN__n0 IN 40
R4 OUT OUT__t0 11
R5 VSS VSS__t0 2
R6 VSS VSS__t1 2
C0 IN__t2 VSS 26f
.ends mirror
