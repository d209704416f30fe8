* dac_tran.sp  DAC level mismatch from a clocked 0, +1, 0, -1, 0 transient

.include $ROOT/benches/harness.sp

* clock: period tp, level for the first half, zero for the second, controls
* apart by tg and edges of te
.param tp=25n th=12.5n tg=0.2n te=0.1n

* from the zero state's operating point: 0, +1, 0, -1, 0
vup up 0 pwl(0 0 {tp+te+tg} 0 {tp+2*te+tg} {vdd} {tp+th} {vdd} {tp+th+te} 0)
vdn dn 0 pwl(0 0 {3*tp+te+tg} 0 {3*tp+2*te+tg} {vdd} {3*tp+th} {vdd} {3*tp+th+te} 0)
vrz rz 0 pwl(0 {vdd} {tp} {vdd} {tp+te} 0 {tp+th+te+tg} 0 {tp+th+2*te+tg} {vdd}
+ {3*tp} {vdd} {3*tp+te} 0 {3*tp+th+te+tg} 0 {3*tp+th+2*te+tg} {vdd})
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* steps of at most 0.2 ns, because with 0.5 ns a deck with one Rd raised by
* 1 % read -1.19 % (-1.04 % at 0.2 ns, -1.03 % at 0.02 ns; tt, 27 C, 1.4 V)
tran 0.5n 125n 0 0.2n

* vrefp current and summing node in the last 1.5 ns of the +1 half (ends at
* 37.5 ns) and of the -1 half (87.5 ns), each current referred to the drive
* vrefp - vcmi by its summing node
let ip = -i(vrp)
let gap_p = v(vrefp) - v(xdut.vxp)
let gap_n = v(vrefp) - v(xdut.vxn)
let drive = v(vrefp)[0] - v(cm)[0]
meas tran i_plus avg ip from=36n to=37.5n
meas tran gap_plus avg gap_p from=36n to=37.5n
meas tran i_minus avg ip from=86n to=87.5n
meas tran gap_minus avg gap_n from=86n to=87.5n
let ref_plus = i_plus * drive / gap_plus
let ref_minus = i_minus * drive / gap_minus
let mismatch = 200 * (ref_plus - ref_minus) / (ref_plus + ref_minus)
echo "mismatch_pct = $&mismatch"
.endc
.end
