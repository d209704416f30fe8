* resistor_array whose second resistor has no value
.subckt resistor_array a0 b0 a1 b1 vss
rp a0 b0 24k
rn a1 b1 twenty-four
.ends resistor_array
