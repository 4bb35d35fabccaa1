Wide-range amplifier, input offset with the output held at VDD/2 by a servo on INP, at Ib = 100 nA and 10 nA
.option rshunt=1e15

* The offset bench before the follower: INP is servoed until the output source
* carries no current. The loop gain is 1e10 V/A times Gm, about 1.5e4 at 100 nA.
Vdd vdd 0 {vdd}
Iib 0 ibias 100n
Vinn inn 0 {vdd / 2}
Vout out 0 {vdd / 2}
Bservo inp 0 V = v(inn) - 1e10 * i(vout)
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
op
let offset_mv = 1000 * (v(inp) - v(inn))
echo "offset_mv = $&offset_mv"
alter iib dc = 10n
op
let offset_10n_mv = 1000 * (v(inp) - v(inn))
echo "offset_10n_mv = $&offset_10n_mv"
.endc
.end
