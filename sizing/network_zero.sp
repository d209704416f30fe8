* network_zero.sp  charge left in the Rd lines after the zero half period

@MODELS@
.temp @TEMP@
.include @NETLIST@

.param vd=@VDD@ half=@HALF@ ws=@WS@

vdd   vdd   0 {vd}
vrefp vrefp 0 @VREFP@
vrefn vrefn 0 @VREFN@
vxp   vxp   0 @VCMI@
vxn   vxn   0 @VCMI@

* zero state, +1 from 1 ns for a half period, then zero; 100 ps between S5 and the level switches
vup  up  0 pwl(0 0 1n 0 1.05n {vd} {1n+half} {vd} {1.05n+half} 0)
vupb upb 0 pwl(0 {vd} 1n {vd} 1.05n 0 {1n+half} 0 {1.05n+half} {vd})
vrz  rz  0 pwl(0 {vd} 0.85n {vd} 0.9n 0 {1.15n+half} 0 {1.2n+half} {vd})
vrzb rzb 0 pwl(0 0 0.85n 0 0.9n {vd} {1.15n+half} {vd} {1.2n+half} 0)

xrd n1 vxp n2 vxn 0 resistor_array
xs1 n1 upb vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=@W_P@ l=@L@
xs4 n2 up  vrefn 0   sky130_fd_pr__nfet_01v8_lvt w=@W_N@ l=@L@
xs5n n1 rz  n2 0   sky130_fd_pr__nfet_01v8_lvt w={ws} l=@L@
xs5p n1 rzb n2 vdd sky130_fd_pr__pfet_01v8_lvt w={ws} l=@L@

.control
set noaskquit
tran 0.1n @STOP@
* differential current into the summing nodes; the common-mode part of the
* switches' charge injection returns through both Rd alike
let level = (i(vxn) - i(vxp)) / 2
meas tran charge integ level from=1n to=@LEVEL_END@
meas tran left integ level from=@ZERO_END@ to=@STOP@
let left_ppm = 1e6 * left / charge
echo "charge_c = $&charge"
echo "left_ppm = $&left_ppm"
.endc
.end
