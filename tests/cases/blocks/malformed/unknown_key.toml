ports = ["IN", "OUT", "VSS"]
route = "metal4"

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN", OUT = "OUT", VSS = "VSS"}
