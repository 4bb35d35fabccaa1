Pierce oscillator, negative resistance seen by the motional branch at the start-up state
.option rshunt=1e13 gmin=1e-15

* The crystal's C0 stays in the bench, with the motional branch replaced by an AC current
* that leaves XO and enters XI, so Z = v(xi, xo) is what the branch sees. Nothing swings,
* so the regulator sits at its start-up state.
.param fs = 32768 rm = 70k
Vdd vdd 0 {vdd}
Iib 0 ibias 100n
C0 xi xo 1.3p
Im xo xi dc 0 ac 1
xdut xi xo ibias vdd 0 pierce

* The loop has a second operating point with the sink off and XI near VSS, which a plain
* operating point can find, so the start-up levels are given as a starting guess.
.nodeset v(xi)={vdd - 0.55} v(xo)={vdd - 0.55} v(xdut.xf)={vdd - 0.55} v(xdut.pb)={vdd - 0.5}
+ v(xdut.gb)={vdd - 1.3} v(xdut.vsig)={vdd - 0.1} v(xdut.vref)={vdd - 0.2} v(xdut.ns)=0.45 v(xdut.nr)=0.3

.control
set strict_errorhandling
* Where gmin and source stepping give up, ngspice falls back on a transient from the nodeset.
* Its default 10 us leaves XI on its way up through the GOhm bias element, so the fallback runs
* for 1 s in 1 ms steps, long enough for XI to settle at every condition.
optran 1 1 1 1m 1 0
op
let supply_startup_na = -1e9 * i(vdd)
echo "supply_startup_na = $&supply_startup_na"
let xi_below_vdd_v = v(vdd) - v(xi)
echo "xi_below_vdd_v = $&xi_below_vdd_v"
ac lin 1 32768 32768
let margin_ratio = -real(v(xi) - v(xo)) / 70k
echo "margin_ratio = $&margin_ratio"
.endc
.end
