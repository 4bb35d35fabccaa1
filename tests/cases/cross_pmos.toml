pattern = "ABBA/BAAB/ABBA"
device = "pmosHV"
w = "10u"
l = "10u"
