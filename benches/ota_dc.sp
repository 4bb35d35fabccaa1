Wide-range amplifier, output current against the input difference with a tanh fit, and AC Gm at the origin
.option rshunt=1e15 noopiter
.param ib=100n
.csparam ib_a = {ib}

Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0 ac 1
Vout out 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
option numdgt=12
* The current into the held output, positive when the block sources it
dc vdiff -0.3 0.3 0.002
let iout = i(vout)
wrdata ota_dc_sweep.txt iout
* AC Gm at Vdiff = 0 in uS, written for the fit beside the sweep
ac lin 1 1 1
let gm_us = mag(i(vout)) * 1e6
let gm_sign = real(i(vout))
wrdata ota_dc_gm.txt gm_us gm_sign ib_a
echo "gm_us = $&gm_us"
.endc
.end
