pattern = "ABAB"
device = "nmosHV"
w = 2
l = "1u"
