* noise.sp  input-referred noise of the integrator in the +1 and zero states

.include $ROOT/benches/harness.sp

vup up 0 {su*vdd}
vdn dn 0 {sd*vdd}
vrz rz 0 {sz*vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

* one res_xhigh_po unit of Rd on its own, driven by a current source, for
* the check of its noise density against 4kTR
ilone 0 lone dc 0 ac 1
xlone lone 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20
vrun run 0 0.01
xrun  run 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20
bkelvin kelvin 0 v = temper + 273.15

.control
set noaskquit

* zero state
op
let value = 0.01 / abs(i(vrun))
set unit_ohm = "$&value"
let value = v(kelvin)
set kelvin = "$&value"
noise v(voutp, voutn) vdiff dec 20 1k 500k
let value = 1e6 * inoise_total
set zero = "$&value"

alterparam su=1
alterparam sz=0
reset
noise v(voutp, voutn) vdiff dec 20 1k 500k
let value = 1e6 * inoise_total
set plus = "$&value"

alterparam su=0
alterparam sz=1
reset
noise v(lone) ilone lin 1 10k 10k
let unit_nv = 1e9 * abs(onoise_spectrum)
let unit_4ktr_nv = 1e9 * sqrt(4 * 1.380649e-23 * $kelvin * $unit_ohm)
let worst = ($zero + $plus + abs($zero - $plus)) / 2
echo "vin_zero_uvrms = $zero"
echo "vin_plus_uvrms = $plus"
echo "vin_uvrms = $&worst"
echo "unit_ohm = $unit_ohm"
echo "unit_nv = $&unit_nv"
echo "unit_4ktr_nv = $&unit_4ktr_nv"
.endc
.end
