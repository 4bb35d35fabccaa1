pattern = "ABAB"
device = "nmosHV"
w = "2u"
l = "1u"

[nets]
C = {d = "OUT", g = "IN", s = "VSS"}
