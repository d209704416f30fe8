* a wire whose value is no number
.subckt garbled a g vss
X1 a__t g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
R1 a a__t ten
.ends garbled
