* network, extracted, ports in another order
.subckt network mid in out
R0 in in__1 0.5
R1 in__1 mid 1k
R2 mid out 1k
C0 mid 0 1f
.ends
