* supply.sp  mean supply current over a clocked 40 MHz transient
*
* Long form, kept for the comparison at tt in test_integrator_benches.py:
* the 175 ns pattern that benches/supply.sp had before its
* short form.

.include $ROOT/benches/harness.sp

* period tp, level for the first half, zero for the second, controls apart by tg
.param tp=25n th=12.5n tg=0.2n te=0.1n

* from the zero state: +1 and -1 alternating for two periods, then the busy
* pattern +1 +1 -1 -1, every level returning to zero
vup up 0 pwl(0 0 {1*tp+te+tg} 0 {1*tp+2*te+tg} {vdd} {1*tp+th} {vdd}
+ {1*tp+th+te} 0 {3*tp+te+tg} 0 {3*tp+2*te+tg} {vdd} {3*tp+th} {vdd}
+ {3*tp+th+te} 0 {4*tp+te+tg} 0 {4*tp+2*te+tg} {vdd} {4*tp+th} {vdd}
+ {4*tp+th+te} 0)
vdn dn 0 pwl(0 0 {2*tp+te+tg} 0 {2*tp+2*te+tg} {vdd} {2*tp+th} {vdd}
+ {2*tp+th+te} 0 {5*tp+te+tg} 0 {5*tp+2*te+tg} {vdd} {5*tp+th} {vdd}
+ {5*tp+th+te} 0 {6*tp+te+tg} 0 {6*tp+2*te+tg} {vdd} {6*tp+th} {vdd}
+ {6*tp+th+te} 0)
vrz rz 0 pulse({vdd} 0 {tp} {te} {te} {th+tg} {tp})
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator

.control
set noaskquit
tran 0.5n 175n
let supply = -i(vdd)
meas tran idd avg supply from=25n to=175n
let idd_ua = 1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
