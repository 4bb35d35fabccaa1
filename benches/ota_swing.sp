Wide-range amplifier, output current over the output range with the input overdriven by 300 mV either way, at Ib = 100 nA and 10 nA
.option rshunt=1e15 noopiter
.param ib_high=100n ib_low=10n
.csparam ib_high = {ib_high}
.csparam ib_low = {ib_low}

* Vout runs from 0.25 V to VDD - 0.25 V as Vsweep runs from 0 to 1.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib_high}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0.3
Vsweep s 0 0
Bout drive 0 V = 0.25 + v(s) * ({vdd} - 0.5)
Vout out drive 0
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling

* Ib = 100 nA, sourcing at +300 mV (the current leaves OUT into Vout), then sinking at -300 mV
dc vsweep 0 1 0.005
let source_ratio = i(vout) / ib_high
let least_source = minimum(source_ratio)
set plot_source = $curplot
alter vdiff dc = -0.3
dc vsweep 0 1 0.005
let sink_ratio = -i(vout) / ib_high
let least_sink = minimum(sink_ratio)
let least_source = {$plot_source}.least_source
let iout_min_ratio = least_sink
if least_source < iout_min_ratio
  let iout_min_ratio = least_source
end
echo "iout_min_source_ratio = $&least_source"
echo "iout_min_sink_ratio = $&least_sink"
echo "iout_min_ratio = $&iout_min_ratio"

* Ib = 10 nA, sinking first while Vdiff is still -300 mV
alter iib dc = $&ib_low
dc vsweep 0 1 0.005
let sink_ratio = -i(vout) / ib_low
let least_sink = minimum(sink_ratio)
set plot_sink = $curplot
alter vdiff dc = 0.3
dc vsweep 0 1 0.005
let source_ratio = i(vout) / ib_low
let least_source = minimum(source_ratio)
let least_sink = {$plot_sink}.least_sink
let iout_min_10n_ratio = least_sink
if least_source < iout_min_10n_ratio
  let iout_min_10n_ratio = least_source
end
echo "iout_min_source_10n_ratio = $&least_source"
echo "iout_min_sink_10n_ratio = $&least_sink"
echo "iout_min_10n_ratio = $&iout_min_10n_ratio"
.endc
.end
