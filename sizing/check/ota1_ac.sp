One-stage amplifier, open-loop gain at 1 Hz under a unity-gain DC servo
.option rshunt=1e15
.param ib=100n

* The inductor closes the loop at DC and opens it at 1 Hz; the capacitor grounds INN there.
Vdd vdd 0 {vdd}
Vinp inp 0 {vdd / 2} ac 1
Lservo out inn 1e12
Cservo inn 0 1
Cload out 0 1p
Itail tail 0 {ib}
xdut inp inn out tail vdd 0 ota1

.control
ac lin 1 1 1
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
.endc
.end
