pattern = "ABBA/BAAB"
series = 3
device = "rppd"
w = "1u"
l = "8u"
