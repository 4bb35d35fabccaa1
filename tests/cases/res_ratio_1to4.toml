pattern = "BBABB"
ratio = "1:4"
device = "rppd"
w = "0.5u"
l = "10u"
