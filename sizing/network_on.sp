* network_on.sp  on-resistance of the DAC switches, Rd and the Rin unit at one corner

@MODELS@
.temp @TEMP@
.include @NETLIST@

vdd   vdd   0 @VDD@
vrefp vrefp 0 @VREFP@
vrefn vrefn 0 @VREFN@
vcm   cm    0 @VCMI@

* Rd from vrefp to the summing node, as in the +1 state
xrd vrefp cm cm cm 0 resistor_array

* lone res_xhigh_po units for the Rin unit length
vshort short 0 0.01
xshort short 0 0 sky130_fd_pr__res_xhigh_po w=@UNIT_W@ l=@SHORT_L@
vlong  long  0 0.01
xlong  long  0 0 sky130_fd_pr__res_xhigh_po w=@UNIT_W@ l=@LONG_L@

* one finger of each switch, 3 mV across, at the references they switch; the
* PMOS has a source of its own so that vrefp carries Rd's current alone
vps ps 0 @VREFP@
vpd pd 0 {@VREFP@ - 3m}
xp  pd 0 ps ps sky130_fd_pr__pfet_01v8_lvt w=@FINGER_W@ l=@L@
vnd nd 0 {@VREFN@ + 3m}
xn  nd vdd vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=@FINGER_W@ l=@L@

* transmission gate at the common mode
vta ta 0 {@VCMI@ + 1.5m}
vtb tb 0 {@VCMI@ - 1.5m}
xtn ta vdd tb 0   sky130_fd_pr__nfet_01v8_lvt w=@FINGER_W@ l=@L@
xtp ta 0   tb vdd sky130_fd_pr__pfet_01v8_lvt w=@FINGER_W@ l=@L@

.control
set noaskquit
op
let rd = (@VREFP@ - @VCMI@) / abs(i(vrefp))
let short = 0.01 / abs(i(vshort))
let long = 0.01 / abs(i(vlong))
let ron_p = 3m / abs(i(vpd))
let ron_n = 3m / abs(i(vnd))
let ron_t = 3m / abs(i(vta))
echo "rd_ohm = $&rd"
echo "short_ohm = $&short"
echo "long_ohm = $&long"
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_t_ohm = $&ron_t"
.endc
.end
