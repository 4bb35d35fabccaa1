# The offset bench as a follower beside the servo form it replaced, for tests/test_offset.py
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ota"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 2.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"

[[bench]]
name = "follower"
deck = "benches/ota_offset.sp"
cell = "ota"

[[bench]]
name = "servo"
deck = "tests/cases/benches/ota_offset_servo.sp"
cell = "ota"
