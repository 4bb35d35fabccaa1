Wide-range amplifier, transconductance over the input common mode at Ib = 100 nA and 10 nA, output held at VDD/2
.option rshunt=1e15
.param ib_high=100n ib_low=10n
.csparam ib_high = {ib_high}
.csparam ib_low = {ib_low}
.csparam vdd_v = {vdd}

* Gm is the change of the output current between Vdiff = +5 mV and -5 mV, over
* 10 mV, with the inputs' mean swept from 0 V to VDD. The post script
* rocksalt.sizing.cmr finds where Gm leaves 10% of its value at VDD/2, from
* ota_cmr_sweep.txt at 100 nA and ota_cmr_sweep_10n.txt at 10 nA.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib_high}
Vcm cm 0 {vdd / 2}
Vhalfp inp cm 0.0025
Vhalfn cm inn 0.0025
Vout out 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
option numdgt=12

* Ib = 100 nA, +5 mV then -5 mV
dc vcm 0 $&vdd_v 0.01
let iout_pos = i(vout)
set plot_pos = $curplot
alter vhalfp dc = -0.0025
alter vhalfn dc = -0.0025
dc vcm 0 $&vdd_v 0.01
let iout_neg = i(vout)
let iout_pos = {$plot_pos}.iout_pos
let bias = 0 * iout_neg + ib_high
wrdata ota_cmr_sweep.txt iout_pos iout_neg bias

* Ib = 10 nA, -5 mV then +5 mV
alter iib dc = $&ib_low
dc vcm 0 $&vdd_v 0.01
let iout_neg = i(vout)
set plot_neg = $curplot
alter vhalfp dc = 0.0025
alter vhalfn dc = 0.0025
dc vcm 0 $&vdd_v 0.01
let iout_pos = i(vout)
let iout_neg = {$plot_neg}.iout_neg
let bias = 0 * iout_pos + ib_low
wrdata ota_cmr_sweep_10n.txt iout_pos iout_neg bias
.endc
.end
