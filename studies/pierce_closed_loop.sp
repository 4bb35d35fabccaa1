Pierce oscillator, closed loop from a kicked start at tt, 27 C, 3.3 V
* make closed-loop fills in @PDK_ROOT@ and runs this deck in build/closed_loop, outside CI.
* From the operating point, 15 fC put onto Cm at a quarter period leave XI swinging by about 1 mV,
* the kick of the startup bench, so the run shows the growth at small amplitude, the regulation and
* the settled state.
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../spice/pierce.spice
.option rshunt=1e15 gmin=1e-15
.options method=trap
.param fs = 32768 cm = 3f
.param lm = {1 / (4 * 3.14159265358979 * 3.14159265358979 * fs * fs * cm)}

Rm xi m1 70k
Lm m1 m2 {lm}
Cm m2 m3 {cm}
Vmot m3 xo 0
Ikick m3 m2 pwl(0 0 7.62939453125u 0 8.62939453125u 15n 9.62939453125u 0)
C0 xi xo 1.3p

Vdd vdd 0 3.3
Iib 0 ibias 100n
xdut xi xo ibias vdd 0 pierce

.nodeset v(xi)=2.75 v(xo)=2.75 v(xdut.xf)=2.75 v(xdut.pb)=2.8 v(xdut.gb)=2.0 v(xdut.vsig)=3.2 v(xdut.vref)=3.1 v(xdut.ns)=0.45 v(xdut.nr)=0.3
.save v(xi) v(xo) i(vdd) i(vmot) v(xdut.vsig) v(xdut.vref) v(xdut.xf) v(xdut.ns)
.control
set num_threads=1
optran 1 1 1 1m 1 0
tran 0.95367431640625u 260m 0 0.95367431640625u
write pierce_tt.raw
.endc
.end
