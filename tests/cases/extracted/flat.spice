* flat integrator: kit devices as X lines, wiring as R and C lines
.subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss
X0 yn vxp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
X1 yp vxn__a_1_2t1 tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
X2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.905 l=2
X3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.95 l=2
X4 xn ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.905 l=2
X5 xp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.905 l=2
X6 voutn gnn xn vss sky130_fd_pr__nfet_01v8_lvt w=2.81 l=0.5
X7 voutp gnp xp vss sky130_fd_pr__nfet_01v8_lvt w=2.81 l=0.5
X8 gnn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1
X9 gnp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.94 l=1
X10 yn cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.71 l=1
X11 yp cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.71 l=1
X12 voutn gpn yn vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=0.5
X13 voutp gpp yp vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=0.5
X14 gpn yn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.83 l=0.5
X15 gpp yp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.83 l=0.5
X16 cmfb_ctl vocm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X17 cmfb_ctl cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.87 l=1
X18 vinp vxp vss sky130_fd_pr__res_xhigh_po_2p85 l=20
X19 vinn vxn vss sky130_fd_pr__res_xhigh_po_2p85 l=20
X20 n1 vxp vss sky130_fd_pr__res_xhigh_po_2p85 l=20
X21 n2 vxn vss sky130_fd_pr__res_xhigh_po_2p85 l=20
X22 n1 up vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X23 n2 dn vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X24 n1 rz n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X25 n1 dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X26 n2 up vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
X27 vxp voutn sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X28 vxn voutp sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
R0 vxn vxn__a_1_2t1 1.25
R1 voutp voutp__a_3_4t2 0.8
C0 vxp vss 1.2f
C1 voutp__a_3_4t2 vss 2.1f
C2 voutn vss 2.1f
.ends integrator

* another cell of the same file, which the integrator does not instantiate
.subckt tia in out vdd vss
R0 in out 1k
.ends tia
