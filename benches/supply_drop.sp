* supply_drop.sp  node voltages of the integrator in every DAC state

.include $ROOT/benches/harness.sp

vup up 0 {su*vdd}
vdn dn 0 {sd*vdd}
vrz rz 0 {sz*vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* zero state
op
wrnodev zero.ic
let vos = 1000 * (v(vinp) - v(vinn))
let voutcm = (v(voutp) + v(voutn)) / 2
let idd = -1e6 * i(vdd)
echo "vos_mv = $&vos"
echo "voutcm_v = $&voutcm"
echo "idd_ua = $&idd"

* +1 and -1, where vrefp and vrefn carry the level current
alterparam su=1
alterparam sz=0
reset
op
wrnodev plus.ic
let ivrefp = -1e6 * i(vrp)
echo "ivrefp_plus_ua = $&ivrefp"

alterparam su=0
alterparam sd=1
reset
op
wrnodev minus.ic
let ivrefn = 1e6 * i(vrn)
echo "ivrefn_minus_ua = $&ivrefn"
.endc
.end
