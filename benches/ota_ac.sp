Wide-range amplifier, open-loop gain at 1 Hz and supply rejection at 1 kHz under a unity-gain DC servo, and both swept from 0.1 Hz to 1 MHz
.option rshunt=1e15
.param ib=100n

* The inductor closes the loop at DC and opens it above, where the capacitor
* grounds INN; the servo sets OUT to VDD/2 less the offset.
Vdd vdd 0 {vdd} ac 0
Iib 0 ibias {ib}
Vinp inp 0 {vdd / 2} ac 1
Lservo out inn 1e12
Cservo inn 0 1
Cload out 0 1p
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
ac lin 1 1 1
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
ac lin 1 1k 1k
let diff_1k = mag(v(out))
set plot_diff = $curplot
alter vinp ac = 0
alter vdd ac = 1
ac lin 1 1k 1k
let psrr_db = 20 * log10({$plot_diff}.diff_1k / mag(v(out)))
echo "psrr_db = $&psrr_db"

* Decade sweeps for the datasheet, the gain from VDD first while VDD still carries the AC source
ac dec 10 0.1 1meg
let supply_db = vdb(out)
set plot_supply = $curplot
alter vdd ac = 0
alter vinp ac = 1
ac dec 10 0.1 1meg
let diff_db = vdb(out)
let supply_db = {$plot_supply}.supply_db
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ota_ac_sweep.txt diff_db supply_db
.endc
.end
