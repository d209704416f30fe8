* a card that would change what the nodes mean
.global vdd
.subckt inv in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends inv
