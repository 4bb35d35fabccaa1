ports = ["IN", "OUT", "EN", "VSS"]

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN", OUT = "OUT", VSS = "VSS"}
