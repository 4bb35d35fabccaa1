ports = ["IN1", "OUT1", "IN2", "OUT2", "VSS"]

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN1", OUT = "OUT1", VSS = "VSS"}

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN2", OUT = "OUT2", VSS = "VSS"}
