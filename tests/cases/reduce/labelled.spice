* two fingers, the second one's drain on the labelled node of its net
.subckt labelled in vss
Xm1 out__1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xm2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 out out__1 1
.ends labelled
