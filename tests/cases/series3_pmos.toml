pattern = "DABBAD"
series = 3
device = "pmosHV"
w = "2u"
l = "1u"
