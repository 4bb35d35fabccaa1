One-stage amplifier, transconductance with the output held at VDD/2
.option rshunt=1e15
.param ib=100n

Vdd vdd 0 {vdd}
Vinp inp 0 {vdd / 2} ac 1
Vinn inn 0 {vdd / 2}
Vout out 0 {vdd / 2}
Itail tail 0 {ib}
xdut inp inn out tail vdd 0 ota1

.control
ac lin 1 1 1
let gm_us = mag(i(vout)) * 1e6
echo "gm_us = $&gm_us"
.endc
.end
