pattern = "DDDDDD/DABBAD/DBAABD/DDDDDD"
device = "nmosHV"
w = "2u"
l = "1u"
