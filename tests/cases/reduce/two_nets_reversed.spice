* the nets of two_nets.spice in the other order
.subckt two_nets vrefn vss g d
X3 d g vrefn__s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X4 d vrefn__k vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 d g vss__s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 d vss__k vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R4 vrefn vrefn__s 1000
R5 vrefn vrefn__k 40
R6 vrefn__k vrefn__s 60
R1 vss vss__s 1000
R2 vss vss__k 40
R3 vss__k vss__s 60
.ends two_nets
