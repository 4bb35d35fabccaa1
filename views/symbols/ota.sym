v {xschem version=3.4.7 file_version=1.2
* written by python -m rocksalt.views.symbol from the block's port list
}
G {}
K {type=subcircuit
format="@name @@INP @@INN @@OUT @@IBIAS @@VDD @@VSS @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 -20 40 -20 80 {}
L 4 20 20 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {@symname} -56 -12 0 0 0.3 0.3 {}
T {@name} -56 10 0 0 0.2 0.2 {}
T {INP} -56 -26 0 0 0.2 0.2 {}
T {INN} -56 14 0 0 0.2 0.2 {}
T {OUT} 64 -14 0 0 0.2 0.2 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {IBIAS} -16 66 0 0 0.2 0.2 {}
T {VSS} 24 66 0 0 0.2 0.2 {}
