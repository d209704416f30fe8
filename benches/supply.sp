* supply.sp  mean supply current over a clocked 40 MHz transient

.include $ROOT/benches/harness.sp

* period tp, level for the first half, zero for the second, controls apart by tg
.param tp=25n th=12.5n tg=0.2n te=0.1n

* from the zero state, the busy pattern +1 +1 -1 -1, every level returning to
* zero; the operating point is the zero half of the period before
vup up 0 pwl(0 0 {te+tg} 0 {2*te+tg} {vdd} {th} {vdd} {th+te} 0
+ {tp+te+tg} 0 {tp+2*te+tg} {vdd} {tp+th} {vdd} {tp+th+te} 0)
vdn dn 0 pwl(0 0 {2*tp+te+tg} 0 {2*tp+2*te+tg} {vdd} {2*tp+th} {vdd} {2*tp+th+te} 0
+ {3*tp+te+tg} 0 {3*tp+2*te+tg} {vdd} {3*tp+th} {vdd} {3*tp+th+te} 0)
vrz rz 0 pulse({vdd} 0 0 {te} {te} {th+tg} {tp})
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit

* steps of up to 2 ns; against 0.5 ns the mean moved by under 0.01 % at every
* corner point of the row
tran 2n 100n
let supply = -i(vdd)
meas tran idd avg supply from=0 to=100n
let idd_ua = 1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
