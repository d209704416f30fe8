* no_gate.spice  an ota whose booster input yn drives no gate
.subckt ota inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss
X0 yn inp xcore_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.96 l=0.5
X1 yp inn xcore_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.96 l=0.5
X2 yn cmfb_ctl__1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.955 l=1
X3 yp cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.955 l=1 m=2
X4 cmfb_ctl cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.87 l=1
R0 cmfb_ctl cmfb_ctl__1 12.5
X5 outp xcore_gnp xp vss sky130_fd_pr__nfet_01v8_lvt w=2.81 l=0.5
X6 outn gnn xn vss sky130_fd_pr__nfet_01v8_lvt w=2.81 l=0.5
X7 d3p xp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1 m=3
X8 d3n xn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1
X9 d3n xn__2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1
X10 d3n xn__3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1
R1 xn xn__2 3.1
R2 xn__2 xn__3 3.1
X11 fp yp tp vss sky130_fd_pr__nfet_01v8_lvt w=1.755 l=0.5
X12 fn vss tn vss sky130_fd_pr__nfet_01v8_lvt w=1.755 l=0.5
X13 xp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2
X14 xn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2
X15 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.95 l=2
X16 cmfb_ctl vocm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends ota
