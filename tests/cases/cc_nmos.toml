pattern = "DABBAD/DBAABD"
device = "nmosHV"
w = "2u"
l = "1u"
