* rd_match: DAC-state currents through the two Rd of resistor_array
*
* Each Rd is driven as in its DAC state, from vrefp (1.10 V) into a summing
* node held at vcmi (0.70 V). The substrate is at 0 V.

vrefp  ref   0  1.10
vcmi   sum   0  0.70
vp     ref   a0 0
vn     ref   a1 0
xdut   a0 sum a1 sum 0 resistor_array

.control
op
let ip = i(vp)
let in = i(vn)
let mismatch = 100 * (ip - in) / ((ip + in) / 2)
let rp = 0.4 / ip / 1000
let rn = 0.4 / in / 1000
echo "mismatch_pct = $&mismatch"
echo "rp_kohm = $&rp"
echo "rn_kohm = $&rn"
.endc
.end
