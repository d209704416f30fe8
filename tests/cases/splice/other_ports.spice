* network, extracted, with a port that the schematic lacks
.subckt network in out mid extra
R1 in mid 1k
R2 mid out 1k
.ends network
