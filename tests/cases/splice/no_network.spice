* an extraction of another cell
.subckt ota inp inn out
R1 inp out 1k
.ends ota
