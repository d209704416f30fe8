* schematic with a network of two leaves inside a top cell
.subckt leaf a b
R1 a b 1k
.ends leaf
.subckt network in out mid
Xfirst in mid leaf
Xsecond mid out leaf
.ends network
.subckt top p q
Xnetwork p q inner network
Rload inner 0 10k
.ends top
