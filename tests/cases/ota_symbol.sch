v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=xamp}
C {ipin.sym} -80 -20 0 0 {name=p1 lab=inp_a}
C {ipin.sym} -80 20 0 0 {name=p2 lab=inn_a}
C {opin.sym} 80 0 0 0 {name=p3 lab=out_a}
C {ipin.sym} -20 80 3 0 {name=p4 lab=ibias_a}
C {iopin.sym} 0 -80 3 0 {name=p5 lab=vdd_a}
C {iopin.sym} 20 80 1 0 {name=p6 lab=vss_a}
