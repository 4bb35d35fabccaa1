pattern = "ABABBABA"
device = "rppd"
w = "1u"
l = "10u"
