pattern = "BBABB/BBABB"
ratio = "1:4"
device = "cmim"
w = "5u"
l = "5u"

[nets]
A = {p = "TA", m = "VSS"}
B = {p = "TB", m = "VSS"}
