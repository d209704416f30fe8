* series chain of three wire resistors from the port to a drain
.subckt chain a g vss
X1 a__t g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 a a__w1 10
R2 a__w1 a__w2 20
R3 a__w2 a__t 30
.ends chain
