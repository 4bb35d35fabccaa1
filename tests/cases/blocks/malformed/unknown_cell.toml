ports = ["IN", "OUT", "VSS"]

[[place]]
name = "x1"
cell = "mirror_q"
nets = {IN = "IN", OUT = "OUT", VSS = "VSS"}
