Wide-range amplifier against its tanh model, the dc bench's sweep on both from the same sources
.option rshunt=1e15 noopiter
.param ib=100n
.csparam ib_a = {ib}

* Each block has its own bias source and its own held output; the supply and inputs are shared.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Iibm 0 ibiasm {ib}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0
Vout out 0 {vdd / 2}
Voutm outm 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota
Nmodel inp inn outm ibiasm vdd 0 ota_tanh_tt

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdiff -0.3 0.3 0.002
let iout = i(vout)
let iout_model = i(voutm)
let error_pct = 100 * abs(iout_model - iout) / ib_a
let model_error_pct = vecmax(error_pct)
wrdata ota_model_sweep.txt iout iout_model
echo "model_error_pct = $&model_error_pct"
.endc
.end
