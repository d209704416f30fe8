* supply_drop.sp  node voltages of the integrator in every DAC state

.include $ROOT/benches/harness.sp

vup up 0 {su*vdd}
vdn dn 0 {sd*vdd}
vrz rz 0 {sz*vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

* Each state sets all three controls, so that supply_drop.py can run one
* state alone again from its own node voltages.
.control
set noaskquit

* zero state
alterparam su=0
alterparam sd=0
alterparam sz=1
reset
op
wrnodev zero.ic
let vos = 1000 * (v(vinp) - v(vinn))
let voutcm = (v(voutp) + v(voutn)) / 2
let idd = -1e6 * i(vdd)
echo "vos_mv = $&vos"
echo "voutcm_v = $&voutcm"
echo "idd_ua = $&idd"

* plus state, where vrefp carries the level current
alterparam su=1
alterparam sd=0
alterparam sz=0
reset
op
wrnodev plus.ic
let ivrefp = -1e6 * i(vrp)
echo "ivrefp_plus_ua = $&ivrefp"

* minus state, where vrefn carries it
alterparam su=0
alterparam sd=1
alterparam sz=0
reset
op
wrnodev minus.ic
let ivrefn = 1e6 * i(vrn)
echo "ivrefn_minus_ua = $&ivrefn"
.endc
.end
