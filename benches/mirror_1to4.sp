1:4 NMOS mirror, output current error from 10 nA to 400 nA
.option rshunt=1e15

Vdd vdd 0 {vdd}
Iin vdd in 10n
Vout out 0 1.0
xdut in out 0 mirror_1to4_n

.control
* An op that fails must end the run with an error, never with a figure
set strict_errorhandling

op
let error_10n_pct = 100 * abs(-i(vout) / 40n - 1)
echo "error_10n_pct = $&error_10n_pct"

alter iin dc = 100n
op
let error_100n_pct = 100 * abs(-i(vout) / 400n - 1)
echo "error_100n_pct = $&error_100n_pct"

alter iin dc = 400n
op
let error_400n_pct = 100 * abs(-i(vout) / 1.6u - 1)
let vin_400n_mv = 1000 * v(in)
echo "error_400n_pct = $&error_400n_pct"
echo "vin_400n_mv = $&vin_400n_mv"
.endc
.end
