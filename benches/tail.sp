Cascoded tail, output current error and output resistance at 100 nA and 10 nA
.option rshunt=1e15

* Rout is the slope between 0.35 V and 0.55 V, which bracket the pair's
* common source at 2.2 V and clear the knee (0.23 V at ss, 125 C).
Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Vout out 0 0.35
xdut ibias out 0 tail_n

.control
* An op that fails must end the run with an error, never with a figure
set strict_errorhandling

* 100 NA
* Each op makes a new plot. The current at 0.35 V is read back from its own
* plot at full precision, because the 0.2 V step moves it by under 0.1%.
op
let iout_low = -i(vout)
set plot_low = $curplot
alter vout dc = 0.55
op
let iout_high = -i(vout)
let error_100n_pct = 100 * abs({$plot_low}.iout_low / 100n - 1)
let rout_100n_gohm = 0.2 / (iout_high - {$plot_low}.iout_low) / 1e9
echo "error_100n_pct = $&error_100n_pct"
echo "rout_100n_gohm = $&rout_100n_gohm"

* KNEE AT 100 NA
* The OUT voltage where Iout is 1% under its value at 1.0 V
alter vout dc = 1.0
op
let target = -0.99 * i(vout)
set target_a = $&target
dc vout 0.05 1.0 0.002
let iout = -i(vout)
meas dc knee_100n_v when iout = $target_a cross = 1

* 10 NA
alter ibias dc = 10n
alter vout dc = 0.35
op
let iout_low = -i(vout)
set plot_low = $curplot
alter vout dc = 0.55
op
let iout_high = -i(vout)
let error_10n_pct = 100 * abs({$plot_low}.iout_low / 10n - 1)
let rout_10n_gohm = 0.2 / (iout_high - {$plot_low}.iout_low) / 1e9
echo "error_10n_pct = $&error_10n_pct"
echo "rout_10n_gohm = $&rout_10n_gohm"
.endc
.end
