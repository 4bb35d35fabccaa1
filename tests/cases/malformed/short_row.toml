pattern = "DABBAD/DBAAB"
device = "nmosHV"
w = "2u"
l = "1u"
