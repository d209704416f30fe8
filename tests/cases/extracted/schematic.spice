* integrator of two cells, as the schematic writes it
.subckt ota inp inn outp outn vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
X1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
X2 tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.905 l=2
.ends ota
.subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss
Xota vxp vxn voutp voutn vdd vss ota
X0 vinp vxp vss sky130_fd_pr__res_xhigh_po_2p85 l=20
X1 vinn vxn vss sky130_fd_pr__res_xhigh_po_2p85 l=20
.ends integrator
