pattern = "DBBABBD/DBBABBD"
ratio = "1:4"
device = "nmosHV"
w = "2u"
l = "1u"

[nets]
A = {d = "IN", g = "IN", s = "VSS"}
B = {d = "OUT", g = "IN", s = "VSS"}
