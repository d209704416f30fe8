* differential amplifier with common-mode feedback, two levels deep
.param lsrc = 1

.subckt amp inp inn outp outn ctl bias vdd vss
XMinp_0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XMinn_0 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XMtail_0 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMsrcp_0 outn ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l={lsrc}
XMsrcn_0 outp ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w = 4 l = {lsrc}
Cloadp outp 0 100f $ **FLOATING
Cloadn outn 0 100f
.ends amp

.subckt cmfb outp outn ref ctl bias vdd VSS
XMsenp_0 d1 outp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMsenn_0 d1 outn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMref_0 ctl ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XMtail_0 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMload_0 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMdiode_0 ctl ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends

.subckt top inp inn outp outn ref vdd vss
XRbias vdd mid vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
Rseries mid bias 1k
XMbias_0 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xamp inp inn outp outn cmfb_ctl bias vdd vss amp
xcmfb outp outn ref cmfb_ctl bias
+ vdd vss cmfb
.ends top
.end
