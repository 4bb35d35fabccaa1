Wide-range amplifier, input offset as a unity-gain follower at Ib = 100 nA and 10 nA
.option rshunt=1e15 noopiter

* OUT drives INN and carries no load, so it settles where the output current is
* zero, VDD/2 less the offset. Against a held output that moves the reading by
* the offset over the gain, a thousandth of it or less.
* noopiter skips the direct Newton iteration, which fails on this circuit at
* some extracted samples, and goes straight to gmin stepping. Both biases are
* solved in one run, so the 10 nA figure sees the same die as the 100 nA one.
Vdd vdd 0 {vdd}
Iib 0 ibias 100n
Vinp inp 0 {vdd / 2}
xdut inp out out ibias vdd 0 ota

.control
set strict_errorhandling
op
let offset_mv = 1000 * (v(inp) - v(out))
echo "offset_mv = $&offset_mv"
alter iib dc = 10n
op
let offset_10n_mv = 1000 * (v(inp) - v(out))
echo "offset_10n_mv = $&offset_10n_mv"
.endc
.end
