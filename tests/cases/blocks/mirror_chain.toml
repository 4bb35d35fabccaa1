# A PMOS mirror in its NWell beside an NMOS mirror in its ptap ring, joined on MID
ports = ["IN", "OUT", "VDD", "VSS"]
supplies = ["VDD", "VSS"]

[[place]]
name = "xp"
cell = "mirror_p"
nets = {IN = "IN", OUT = "MID", VDD = "VDD"}

[[place]]
name = "xn"
cell = "mirror_n"
nets = {IN = "MID", OUT = "OUT", VSS = "VSS"}
