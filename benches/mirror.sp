1:1 NMOS mirror, output current error at 50 nA
.option rshunt=1e15
.param iin=50n vout=1.0

Vdd vdd 0 {vdd}
Iin vdd in {iin}
Vout out 0 {vout}
xdut in out 0 mirror_n

.control
op
let iout = -i(vout)
let ratio_error_pct = 100 * abs(iout / 50n - 1)
echo "ratio_error_pct = $&ratio_error_pct"
let vgs_in_mv = 1000 * v(in)
echo "vgs_in_mv = $&vgs_in_mv"
.endc
.end
