pattern = "ABBA/BAAB"
device = "pmosHV"
w = "2u"
l = "1u"
