* The cells of bench rf
* pair_cell, extracted by the project
.subckt pair_cell a b g vss
xu1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=0
xu2 b g a vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=0
xr1 a b vss rppd w=1u l=2u
Cw0 a g 2e-15
.ends pair_cell
* header_cell, extracted by Magic
.subckt header_cell vdd gate out vss
X0 out gate vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p
+ ps=4.38u w=4u l=0.2u pre_layout=0
X1 out vss cap_cmim l=10u w=10u
.ends header_cell
* bias_cell
.subckt bias_cell in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=2u l=1u ng=1
xp1 out out vdd vdd sg13_lv_pmos w=2u l=1u ng=1 pre_layout=0
.ends bias_cell
