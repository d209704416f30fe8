* nets cut by RC extraction, gates on the pieces
.subckt ota inp out vdd vss
XMin_0 vxp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
R0 vxp vxp__1 12.5
XMsrc_0 out vxp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XMsrc_1 out vxp__1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XMin_1 vxn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
R1 vxn vxn.t2 8.2
XMsrc_2 out vxn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XMsrc_3 out vxn.t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
R2 vbn vbn__1 3.1
XMdiode_0 vbn__1 vbn__1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XMsink_0 out vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
.ends ota

.subckt integ inp out vdd vss
xota inp out vdd vss ota
.ends integ
