pattern = "ABBA/BAAB"
device = "cmim"
w = "5u"
l = "5u"
