pattern = "DDDDDD/DABBAD/DBAABD/DDDDDD"
device = "cmim"
w = "8u"
l = "8u"
