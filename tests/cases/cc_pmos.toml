pattern = "DABBAD/DBAABD"
device = "pmosHV"
w = "2u"
l = "1u"
