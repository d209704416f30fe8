* net vxp continued through a parasitic resistor to a piece with another name
.subckt ota inp out vdd vss
XMin_0 vxp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
R0 vxp n_17 12.5
XMsrc_0 out vxp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XMsrc_1 out n_17 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends ota
