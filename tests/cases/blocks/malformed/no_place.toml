ports = ["IN", "OUT", "VSS"]
