Load capacitors C1 and C2, capacitance to VSS at 32.768 kHz

* Both top plates carry the same AC drive, so the coupling between C1 and C2
* carries no current and each source reads only its own capacitance to VSS.
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
xdut c1 c2 0 load_caps

.control
set strict_errorhandling
ac lin 1 32.768k 32.768k

* CAPACITANCE FROM THE AC CURRENT
let omega = 2 * pi * 32.768k
let c1_pf = -imag(i(vc1)) / omega / 1p
let c2_pf = -imag(i(vc2)) / omega / 1p
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* ERRORS
let c1_error_pct = 100 * abs(c1_pf / 12 - 1)
let c2_error_pct = 100 * abs(c2_pf / 12 - 1)
let ratio_error_pct = 100 * abs(c1_pf / c2_pf - 1)
echo "c1_error_pct = $&c1_error_pct"
echo "c2_error_pct = $&c2_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
