Matched rppd pair RA and RB, resistance at 1 V

* Each side sees 1 V from its first end, with its far end and the ring on VSS at ground.
Va a1 0 dc 1
Vb b1 0 dc 1
xdut a1 0 b1 0 0 res_pair

.control
set strict_errorhandling
op

* RESISTANCE FROM THE DC CURRENT
* An open side draws no current, and 1/0 prints as an empty value, so such a side is read as 1 TOhm.
let ia = -i(va)
let ib = -i(vb)
let ra_kohm = 1e9
let rb_kohm = 1e9
if ia > 1n
  let ra_kohm = 1 / ia / 1k
end
if ib > 1n
  let rb_kohm = 1 / ib / 1k
end
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"

* RATIO
* A cell that is open or shorted on both sides reads a perfect ratio. Outside a tenth to ten times the
* 100 kOhm design the ratio error is set to 100% so that the rows fail.
let ratio_error_pct = 100
if ra_kohm > 10 & ra_kohm < 1000 & rb_kohm > 10 & rb_kohm < 1000
  let ratio_error_pct = 100 * abs(ra_kohm / rb_kohm - 1)
end
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
