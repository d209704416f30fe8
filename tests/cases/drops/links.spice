* drops case: two terminals of one column joined by 10 ohm, one wire node, and a vss terminal on the port
.subckt cell vdd vss g
X0 vdd__label1xt1 g vdd__label1xt3 vss sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X1 vss__label2xt1 g vss__label2xn7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
R0 vdd__label1xt1 vdd__label1xn2 50
R1 vdd__label1xt1 vdd__label1xt3 10
R2 vdd__label1xn2 vdd 1
R3 vss__label2xt1 vss 20
R4 vss__label2xt1 vss__label2xn7 400
.ends cell
