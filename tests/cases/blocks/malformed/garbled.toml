ports = ["IN", "OUT", "VSS"
[[place]]
