NMOS differential pair, input offset at 50 nA per side
.option rshunt=1e15
.param itail=100n

* Drains held where the amplifier's PMOS diodes put them; G1 servoed until
* both drain currents are equal, with a loop gain near 1e4.
Vdd vdd 0 {vdd}
Vd1 d1 0 {vdd - 0.7}
Vd2 d2 0 {vdd - 0.7}
Vcm g2 0 {vdd / 2}
Bservo g1 0 V = v(g2) + 1e10 * (i(vd1) - i(vd2))
Itail s 0 {itail}
xdut d1 d2 g1 g2 s 0 pair_n

.control
op
let offset_mv = 1000 * (v(g1) - v(g2))
let imbalance_pct = 100 * (i(vd1) - i(vd2)) / (i(vd1) + i(vd2))
echo "offset_mv = $&offset_mv"
echo "imbalance_pct = $&imbalance_pct"
.endc
.end
