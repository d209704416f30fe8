* level-1 stand-ins for the kit devices named in amp.spice
.model nmos1 nmos level=1 vto=0.45 kp=200u lambda=0.05
.model pmos1 pmos level=1 vto=-0.45 kp=80u lambda=0.05

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
m0 d g s b nmos1 w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
m0 d g s b pmos1 w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__res_xhigh_po a b sub w=1 l=1
r0 a b {2000*l/w}
.ends sky130_fd_pr__res_xhigh_po
