pattern = "DBBABBD/DBBABBD"
ratio = "1:3"
device = "nmosHV"
w = "2u"
l = "1u"
