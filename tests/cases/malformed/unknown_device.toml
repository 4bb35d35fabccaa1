pattern = "DABBAD/DBAABD"
device = "nodevice"
w = "2u"
l = "1u"
