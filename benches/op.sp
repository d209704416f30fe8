* op.sp  servoed operating point of the integrator in every DAC state

.include $ROOT/benches/harness.sp

vup up 0 {su*vdd}
vdn dn 0 {sd*vdd}
vrz rz 0 {sz*vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* zero state: the input that nulls the output is the integrator's offset
op
let vos = 1000 * (v(vinp) - v(vinn))
let vxcm = 1000 * ((v(xdut.vxp) + v(xdut.vxn)) / 2 - 0.7)
let voutcm = (v(voutp) + v(voutn)) / 2
let idd = -1e6 * i(vdd)
echo "vos_mv = $&vos"
echo "vxcm_zero_mv = $&vxcm"
echo "voutcm_zero_v = $&voutcm"
echo "idd_op_ua = $&idd"

alterparam su=1
alterparam sz=0
reset
op
let vxcm = 1000 * ((v(xdut.vxp) + v(xdut.vxn)) / 2 - 0.7)
let voutcm = (v(voutp) + v(voutn)) / 2
echo "vxcm_plus_mv = $&vxcm"
echo "voutcm_plus_v = $&voutcm"

alterparam su=0
alterparam sd=1
reset
op
let vxcm = 1000 * ((v(xdut.vxp) + v(xdut.vxn)) / 2 - 0.7)
let voutcm = (v(voutp) + v(voutn)) / 2
echo "vxcm_minus_mv = $&vxcm"
echo "voutcm_minus_v = $&voutcm"
.endc
.end
