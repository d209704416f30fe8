* 1 kOhm from the port to a source, bridged by 40 + 60 Ohm through a gate's piece
.subckt bridge vss g d
X1 d g vss__s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 d vss__k vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 vss vss__s 1000
R2 vss vss__k 40
R3 vss__k vss__s 60
.ends bridge
