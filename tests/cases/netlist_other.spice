* another cell
.subckt dac_array a b
.ends dac_array
