* A resistor that has lost its second node
.subckt mirror IN OUT VSS
X0 IN IN VSS VSS sg13_hv_nmos w=4u l=10u
X1 OUT IN VSS VSS sg13_hv_nmos w=4u l=10u
R0 IN 12.5
.ends mirror
