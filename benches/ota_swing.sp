Wide-range amplifier, output current over the output range with the input overdriven by 300 mV either way
.option rshunt=1e15
.param ib=100n
.csparam ib_a = {ib}

* Vout runs from 0.25 V to VDD - 0.25 V as Vsweep runs from 0 to 1.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0.3
Vsweep s 0 0
Bout drive 0 V = 0.25 + v(s) * ({vdd} - 0.5)
Vout out drive 0
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
* Sourcing: +300 mV, the current leaves OUT into Vout
dc vsweep 0 1 0.005
let source_ratio = i(vout) / ib_a
let least_source = minimum(source_ratio)
set plot_source = $curplot
* Sinking: -300 mV, the current enters OUT from Vout
alter vdiff dc = -0.3
dc vsweep 0 1 0.005
let sink_ratio = -i(vout) / ib_a
let least_sink = minimum(sink_ratio)
let least_source = {$plot_source}.least_source
let iout_min_ratio = least_sink
if least_source < iout_min_ratio
  let iout_min_ratio = least_source
end
echo "iout_min_source_ratio = $&least_source"
echo "iout_min_sink_ratio = $&least_sink"
echo "iout_min_ratio = $&iout_min_ratio"
.endc
.end
