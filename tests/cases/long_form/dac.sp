* dac.sp  DAC level currents from held states and from a clocked transient
*
* Long form, kept for the comparison at tt in test_integrator_benches.py:
* the held states and the clocked transient in one run, as benches/dac.sp
* was before benches/dac_tran.sp took the transient.

.include $ROOT/benches/harness.sp

* clock: period tp, level for the first half, zero for the second, controls
* apart by tg and edges of te
.param tp=25n th=12.5n tg=0.2n te=0.1n window=1.5n

* each control starts at its held state; the transient runs 0, +1, 0, -1, 0
vup up 0 pwl(0 {su*vdd} {tp+te+tg} {su*vdd} {tp+2*te+tg} {vdd} {tp+th} {vdd} {tp+th+te} 0)
vdn dn 0 pwl(0 {sd*vdd} {3*tp+te+tg} {sd*vdd} {3*tp+2*te+tg} {vdd} {3*tp+th} {vdd} {3*tp+th+te} 0)
vrz rz 0 pwl(0 {sz*vdd} {tp} {sz*vdd} {tp+te} 0 {tp+th+te+tg} 0 {tp+th+2*te+tg} {vdd}
+ {3*tp} {vdd} {3*tp+te} 0 {3*tp+th+te+tg} 0 {3*tp+th+2*te+tg} {vdd})
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* held states: vrefp current, the drive left across the state's summing node
* and the servo's input, kept in variables across the runs
alterparam su=1
alterparam sz=0
reset
op
let value = -i(vrp)
set i_plus = "$&value"
let value = v(vrefp) - v(cm)
set drive = "$&value"
let value = v(vrefp) - v(xdut.vxp)
set gap_plus = "$&value"
let value = v(vinp) - v(vinn)
set vind_plus = "$&value"

alterparam su=0
alterparam sd=1
reset
op
let value = -i(vrp)
set i_minus = "$&value"
let value = v(vrefp) - v(xdut.vxn)
set gap_minus = "$&value"

alterparam sd=0
reset
op
let value = v(vinp) - v(vinn)
set vind_open = "$&value"

* clocked transient from the zero state's operating point, whose servo input
* also gives the zero state's current; steps of at most 0.2 ns, because with
* 0.5 ns a deck with one Rd raised by 1 % read -1.19 % (-1.04 % at 0.2 ns,
* -1.03 % at 0.02 ns; tt, 27 C, 1.4 V)
alterparam sz=1
reset
tran 0.5n 125n 0 0.2n
let value = v(vinp)[0] - v(vinn)[0]
set vind_zero = "$&value"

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

* vrefp current in the last 1.5 ns of the +1 half (ends at 37.5 ns) and of the
* -1 half (87.5 ns)
let ip = -i(vrp)
let gap_p = v(vrefp) - v(xdut.vxp)
let gap_n = v(vrefp) - v(xdut.vxn)
meas tran i_plus_t avg ip from=36n to=37.5n
meas tran gap_plus_t avg gap_p from=36n to=37.5n
meas tran i_minus_t avg ip from=86n to=87.5n
meas tran gap_minus_t avg gap_n from=86n to=87.5n
let ref_plus_t = i_plus_t * $drive / gap_plus_t
let ref_minus_t = i_minus_t * $drive / gap_minus_t
let mismatch_t = 200 * (ref_plus_t - ref_minus_t) / (ref_plus_t + ref_minus_t)
echo "tran_mismatch_pct = $&mismatch_t"
.endc
.end
