Wide-range amplifier, transconductance over the input common mode, output held at VDD/2
.option rshunt=1e15
.param ib=100n
.csparam ib_a = {ib}
.csparam vdd_v = {vdd}

* Gm is the change of the output current between Vdiff = +5 mV and -5 mV, over
* 10 mV, with the inputs' mean swept from 0 V to VDD. The post script
* rocksalt.sizing.cmr finds where Gm leaves 10% of its value at VDD/2.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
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
dc vcm 0 $&vdd_v 0.01
let iout_pos = i(vout)
set plot_pos = $curplot
alter vhalfp dc = -0.0025
alter vhalfn dc = -0.0025
dc vcm 0 $&vdd_v 0.01
let iout_neg = i(vout)
let iout_pos = {$plot_pos}.iout_pos
let bias = 0 * iout_neg + ib_a
wrdata ota_cmr_sweep.txt iout_pos iout_neg bias
.endc
.end
