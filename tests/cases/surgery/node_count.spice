* instances of pair with one node too few and one too many
.subckt pair inp inn outp outn tail vss
XMinp_0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMinn_0 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends pair

.subckt short inp inn outp outn tail vss
xpair inp inn outp outn tail pair
.ends short

.subckt long inp inn outp outn tail vss
xpair inp inn outp outn tail vss vss pair
.ends long
