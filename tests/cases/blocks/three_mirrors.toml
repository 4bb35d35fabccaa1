# Three 1:1 NMOS mirrors whose ports carry the same names, each in its own ring
ports = ["IN1", "OUT1", "IN2", "OUT2", "IN3", "OUT3", "VSS"]

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN1", OUT = "OUT1", VSS = "VSS"}

[[place]]
name = "x2"
cell = "mirror_n"
nets = {IN = "IN2", OUT = "OUT2", VSS = "VSS"}

[[place]]
name = "x3"
cell = "mirror_n"
nets = {IN = "IN3", OUT = "OUT3", VSS = "VSS"}
