* A drawn cell of capacitors alone
.subckt cap_cell a b vss
xc1 a vss cap_cmim w=10u l=10u
xc2 a b cap_cmim w=20u l=20u
.ends cap_cell
