* network, extracted, with a leaf of its own
.subckt leaf a b
R1 a b 2k
.ends leaf
.subckt network in out mid
Xfirst in mid leaf
Xsecond mid out leaf
.ends network
