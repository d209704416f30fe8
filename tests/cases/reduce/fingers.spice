* fingers: m1 m2 close, m3 m4 far apart, m5 m6 on other gates, d1 d2 dummies
.subckt fingers out far in in2 vss
Xm1 out__1 in vss__1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 as=2 pd=3 ps=4 w=1 l=1
Xm2 vss__2 in out__2 vss sky130_fd_pr__nfet_01v8_lvt ad=3 as=2 pd=5 ps=4 w=1 l=1
Xm3 far__1 in vss__1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Xm4 far__2 in vss__2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Xm5 out__1 in vss__1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1
Xm6 out__2 in2 vss__2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1
Xd1 vss__1 vss vss__1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xd2 vss__2 vss vss__2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 out out__1 1
R2 out__1 out__2 1
R3 far far__1 1
R4 far__1 far__2 10
R5 vss vss__1 1
R6 vss__1 vss__2 1
C1 out__2 in 2e-15
.ends fingers
