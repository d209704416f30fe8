* a string of four resistor units whose inner nodes the schematic names otherwise
.subckt string a b vss
X1 a net_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.72
X2 net_1 net_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.72
X3 net_2 net_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=7.72
X4 net_3 b vss sky130_fd_pr__res_xhigh_po_0p69 l=7.72
R1 a a__1 1
.ends string
