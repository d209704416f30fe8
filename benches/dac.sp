* dac.sp  DAC level currents from servoed operating points in each held state

.include $ROOT/benches/harness.sp

vup up 0 {su*vdd}
vdn dn 0 {sd*vdd}
vrz rz 0 {sz*vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* zero state: the servo's input
op
let value = v(vinp) - v(vinn)
set vind_zero = "$&value"
let value = v(vrefp) - v(cm)
set drive = "$&value"

* +1: vrefp current, the drive left across its summing node, servo input
alterparam su=1
alterparam sz=0
reset
op
let value = -i(vrp)
set i_plus = "$&value"
let value = v(vrefp) - v(xdut.vxp)
set gap_plus = "$&value"
let value = v(vinp) - v(vinn)
set vind_plus = "$&value"

* -1
alterparam su=0
alterparam sd=1
reset
op
let value = -i(vrp)
set i_minus = "$&value"
let value = v(vrefp) - v(xdut.vxn)
set gap_minus = "$&value"

* every switch open
alterparam sd=0
reset
op
let value = v(vinp) - v(vinn)
set vind_open = "$&value"

* each current referred to the drive vrefp - vcmi by its own summing node
let ref_plus = $i_plus * $drive / $gap_plus
let ref_minus = $i_minus * $drive / $gap_minus
let mismatch = 200 * (ref_plus - ref_minus) / (ref_plus + ref_minus)
let raw = 200 * ($i_plus - $i_minus) / ($i_plus + $i_minus)
let zero = $i_plus * ($vind_zero - $vind_open) / ($vind_plus - $vind_open)
let inl = 100 * (zero - (ref_plus - ref_minus) / 2) / ((ref_plus + ref_minus) / 2)
let zero_na = 1e9 * zero
let level_plus = 1e6 * ref_plus
let level_minus = 1e6 * ref_minus
echo "mismatch_pct = $&mismatch"
echo "raw_mismatch_pct = $&raw"
echo "zero_na = $&zero_na"
echo "inl_pct = $&inl"
echo "level_plus_ua = $&level_plus"
echo "level_minus_ua = $&level_minus"
.endc
.end
