* Two output devices whose gates are joined to each other and to nothing else
.subckt mirror IN OUT VSS
X0 IN__t0 IN__t1 VSS__t0 VSS sg13_hv_nmos w=4u l=10u
X1 OUT__t0 gate_a VSS__t1 VSS sg13_hv_nmos w=4u l=10u
X2 OUT__t1 gate_b VSS__t2 VSS sg13_hv_nmos w=4u l=10u
R0 IN IN__t0 12.5
R1 IN IN__t1 30
R2 OUT OUT__t0 11
R3 OUT OUT__t1 11
R4 VSS VSS__t0 2
R5 VSS VSS__t1 2
R6 VSS VSS__t2 2
R7 gate_a gate_b 150
C0 gate_a IN 0.37f
C1 gate_b VSS 5.5f $ **FLOATING
.ends mirror
