* the OTA alone
.subckt ota inp inn outp outn vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
X1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.5
.ends ota
