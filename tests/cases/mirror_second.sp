1:1 NMOS mirror as one device, second simulation of the mirror bench
.lib cornerMOShv.lib mos_tt
.temp 27
.option rshunt=1e15

* mirror_n has four units of W = 4 um, L = 10 um per side; one device of 16 um is the same.
Iin 0 in 50n
Vin in diode 0
xa diode diode 0 0 sg13_hv_nmos w=16u l=10u ng=1
Vd drain 0 1.0
xb drain diode 0 0 sg13_hv_nmos w=16u l=10u ng=1

.control
op
let ratio_error_pct = 100 * abs(-i(vd) / 50n - 1)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
