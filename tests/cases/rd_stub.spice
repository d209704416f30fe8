* stand-in for resistor_array: two plain resistors of set values
.param rp = 24k
.param rn = 24k
.subckt resistor_array a0 b0 a1 b1 vss
rp a0 b0 {rp}
rn a1 b1 {rn}
.ends resistor_array
