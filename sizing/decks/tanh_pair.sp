NMOS differential pair pair_n, I1 - I2 against Vdiff for the tanh-intercept kappa
.lib cornerMOShv.lib mos_tt
.temp 27
.option rshunt=1e15
.include pair_n.spice

* The gates sit low so that S stays near 70 mV at tt, 27 C, close to the grounded
* source of the device sweeps, because kappa moves with the source-bulk voltage.
.param vcm=0.55
.param vdrain=1.5
.param itail=100n

* BENCH
Vd1 d1 0 {vdrain}
Vd2 d2 0 {vdrain}
Vcm g2 0 {vcm}
Vdiff g1 g2 0
Itail s 0 {itail}
xpair d1 d2 g1 g2 s 0 pair_n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vdiff -0.3 0.3 0.001
let i1 = -i(vd1)
let i2 = -i(vd2)
let idiff = i1 - i2
let vs = v(s)
wrdata tanh_pair.txt idiff i1 i2 vs
.endc
.end
