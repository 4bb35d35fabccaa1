Wide-range amplifier, noise referred to the input at 10 Hz and 1 kHz
.option rshunt=1e15 noopiter
.param ib=100n

* The unity-gain DC servo of the ac bench holds the operating point; above
* DC the loop is open and INN is grounded through the capacitor.
Vdd vdd 0 {vdd}
Iib 0 ibias {ib}
Vinp inp 0 {vdd / 2} ac 1
Lservo out inn 1e12
Cservo inn 0 1
Cload out 0 1p
xdut inp inn out ibias vdd 0 ota

.control
set strict_errorhandling
* Ten points a decade from 10 Hz: the first is 10 Hz and the 21st is 1 kHz.
noise v(out) vinp dec 10 10 1k
setplot noise1
let noise_10_nv = inoise_spectrum[0] * 1e9
let noise_1k_nv = inoise_spectrum[20] * 1e9
let noise_10_hz = real(frequency[0])
let noise_1k_hz = real(frequency[20])
echo "noise_10_hz = $&noise_10_hz"
echo "noise_1k_hz = $&noise_1k_hz"
echo "noise_10_nv = $&noise_10_nv"
echo "noise_1k_nv = $&noise_1k_nv"
.endc
.end
