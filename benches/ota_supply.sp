Wide-range amplifier, current from VDD over Ib, balanced and overdriven by 300 mV either way, at Ib = 100 nA and 10 nA
.option rshunt=1e15 noopiter
.param ib_high=100n ib_low=10n
.csparam ib_high = {ib_high}
.csparam ib_low = {ib_low}

* Ib is pushed into IBIAS from VSS, so no part of it comes from VDD.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib_high}
Vinn inn 0 {vdd / 2}
Vdiff inp inn 0
Vout out 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling

* Ib = 100 nA
op
let balanced = -i(vdd) / ib_high
set plot_balanced = $curplot
alter vdiff dc = 0.3
op
let high = -i(vdd) / ib_high
set plot_high = $curplot
alter vdiff dc = -0.3
op
let low = -i(vdd) / ib_high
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

* Ib = 10 nA, from -300 mV back through balance to +300 mV
alter iib dc = $&ib_low
op
let low = -i(vdd) / ib_low
set plot_low = $curplot
alter vdiff dc = 0
op
let balanced = -i(vdd) / ib_low
set plot_balanced = $curplot
alter vdiff dc = 0.3
op
let high = -i(vdd) / ib_low
let supply_balanced = {$plot_balanced}.balanced
let supply_low = {$plot_low}.low
let supply_high = high
let supply_10n_ratio = supply_balanced
if supply_high > supply_10n_ratio
  let supply_10n_ratio = supply_high
end
if supply_low > supply_10n_ratio
  let supply_10n_ratio = supply_low
end
echo "supply_balanced_10n = $&supply_balanced"
echo "supply_overdriven_pos_10n = $&supply_high"
echo "supply_overdriven_neg_10n = $&supply_low"
echo "supply_10n_ratio = $&supply_10n_ratio"
.endc
.end
