pattern = "DABBAD/DBAABD/DABBAD/DBAABD"
device = "nmosHV"
w = "10u"
l = "1u"
