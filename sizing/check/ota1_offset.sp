One-stage amplifier, input offset with the output held at VDD/2
.option rshunt=1e15
.param ib=100n

* INP servoed until the output source carries no current, with a loop gain near 1e4.
Vdd vdd 0 {vdd}
Vinn inn 0 {vdd / 2}
Vout out 0 {vdd / 2}
Bservo inp 0 V = v(inn) - 1e10 * i(vout)
Itail tail 0 {ib}
xdut inp inn out tail vdd 0 ota1

.control
op
let offset_mv = 1000 * (v(inp) - v(inn))
echo "offset_mv = $&offset_mv"
.endc
.end
