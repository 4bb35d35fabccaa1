ports = ["IN", "VSS"]

[[place]]
name = "x1"
cell = "mirror_n"
nets = {IN = "IN", VSS = "VSS"}
