Wide-range amplifier, current from VDD over Ib, balanced and overdriven by 300 mV either way
.option rshunt=1e15
.param ib=100n
.csparam ib_a = {ib}

* Ib is pushed into IBIAS from VSS, so no part of it comes from VDD.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0
Vout out 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
op
let balanced = -i(vdd) / ib_a
set plot_balanced = $curplot
alter vdiff dc = 0.3
op
let high = -i(vdd) / ib_a
set plot_high = $curplot
alter vdiff dc = -0.3
op
let low = -i(vdd) / ib_a
let supply_balanced = {$plot_balanced}.balanced
let supply_high = {$plot_high}.high
let supply_low = low
let supply_ratio = supply_balanced
if supply_high > supply_ratio
  let supply_ratio = supply_high
end
if supply_low > supply_ratio
  let supply_ratio = supply_low
end
echo "supply_balanced = $&supply_balanced"
echo "supply_overdriven_pos = $&supply_high"
echo "supply_overdriven_neg = $&supply_low"
echo "supply_ratio = $&supply_ratio"
.endc
.end
