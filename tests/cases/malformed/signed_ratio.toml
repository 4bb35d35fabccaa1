pattern = "DBBABBD/DBBABBD"
ratio = "+1:4"
device = "nmosHV"
w = "2u"
l = "1u"
