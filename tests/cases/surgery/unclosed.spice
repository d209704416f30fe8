* a subcircuit that has no .ends
.subckt inv in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
