pattern = "DABBAD/DBAABD"
series = "2"
device = "nmosHV"
w = "2u"
l = "1u"
