pattern = "DAbBAD/DBAABD"
device = "nmosHV"
w = "2u"
l = "1u"
