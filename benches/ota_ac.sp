Wide-range amplifier, open-loop gain at 1 Hz and supply rejection at 1 kHz under a unity-gain DC servo at Ib = 100 nA and 10 nA, both swept from 0.1 Hz to 1 MHz
.option rshunt=1e15 noopiter

* The inductor closes the loop at DC and opens it above, where the capacitor
* grounds INN; the servo sets OUT to VDD/2 less the offset. The gain at 1 Hz and
* the two magnitudes at 1 kHz are read from the sweeps, since each ac analysis
* solves the operating point again. Each meas prints its own line.
Vdd vdd 0 {vdd} ac 0
Iib 0 ibias 100n
Vinp inp 0 {vdd / 2} ac 1
Lservo out inn 1e12
Cservo inn 0 1
Cload out 0 1p
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
option numdgt=8

* Ib = 100 nA: the gain from INP, then from VDD, ten points a decade
ac dec 10 0.1 1meg
let diff_db = vdb(out)
meas ac gain_db find vdb(out) at=1
meas ac diff_1k_v find vm(out) at=1k
set plot_diff = $curplot
alter vinp ac = 0
alter vdd ac = 1
ac dec 10 0.1 1meg
let supply_db = vdb(out)
meas ac supply_1k_v find vm(out) at=1k
let psrr_db = 20 * log10({$plot_diff}.diff_1k_v / supply_1k_v)
let diff_db = {$plot_diff}.diff_db
wrdata ota_ac_sweep.txt diff_db supply_db
echo "psrr_db = $&psrr_db"

* Ib = 10 nA, the same two sweeps
alter iib dc = 10n
alter vdd ac = 0
alter vinp ac = 1
ac dec 10 0.1 1meg
let diff_db = vdb(out)
meas ac gain_10n_db find vdb(out) at=1
meas ac diff_1k_10n_v find vm(out) at=1k
set plot_diff = $curplot
alter vinp ac = 0
alter vdd ac = 1
ac dec 10 0.1 1meg
let supply_db = vdb(out)
meas ac supply_1k_10n_v find vm(out) at=1k
let psrr_10n_db = 20 * log10({$plot_diff}.diff_1k_10n_v / supply_1k_10n_v)
let diff_db = {$plot_diff}.diff_db
wrdata ota_ac_sweep_10n.txt diff_db supply_db
echo "psrr_10n_db = $&psrr_10n_db"
.endc
.end
