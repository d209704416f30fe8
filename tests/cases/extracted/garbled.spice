* an integrator cut off before its end
.subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss
X0 yn vxp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
R0 vxn vxn__a_1_2t1 1.25
X1 yp vxn__a_1_2t1 tail vss sky130_fd_pr__nfet_01v8_lvt w={2.8
