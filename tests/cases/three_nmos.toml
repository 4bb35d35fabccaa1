pattern = "DABCCBAD/DCBAABCD"
ratio = "1:1:1"
device = "nmosHV"
w = "2u"
l = "1u"
