pattern = "ABBA/BAAB/ABBA"
device = "nmosHV"
w = "10u"
l = "10u"
