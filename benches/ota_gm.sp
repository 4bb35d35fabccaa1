Wide-range amplifier, transconductance over bias current at 10 nA and 100 nA, output held at VDD/2
.option rshunt=1e15 noopiter

* Both bias currents are set here, so the bench does not read the ib parameter.
Vdd vdd 0 {vdd}
Iib 0 ibias 100n
Vinn inn 0 {vdd / 2}
Vinp inp 0 {vdd / 2} ac 1
Vout out 0 {vdd / 2}
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
* Gm/Ib in 1/V: the AC current into the held output per volt on INP, over Ib
* The tail's output CS is printed at each bias, for its headroom above the knee
op
let cs_100n_v = v(xdut.cs)
echo "cs_100n_v = $&cs_100n_v"
ac lin 1 1 1
let gm_ib_100n = mag(i(vout)) / 100n
set plot_100n = $curplot
alter iib dc = 10n
op
let cs_10n_v = v(xdut.cs)
echo "cs_10n_v = $&cs_10n_v"
ac lin 1 1 1
let gm_ib_10n = mag(i(vout)) / 10n
let gm_ratio = gm_ib_10n / {$plot_100n}.gm_ib_100n
let gm_ib_100n = {$plot_100n}.gm_ib_100n
echo "gm_ib_10n = $&gm_ib_10n"
echo "gm_ib_100n = $&gm_ib_100n"
echo "gm_ratio = $&gm_ratio"
.endc
.end
