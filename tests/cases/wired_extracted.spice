* pair_cell, extracted by Magic
.subckt pair_cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 a net_5_0 vss rppd l=2u w=1u b=0
X3 net_5_0 b vss rppd l=2u w=1u b=0
Cw0 a g 2e-15
Cw1 b vss 3e-15
Cw2 net_5_0 vss 1e-15
.ends pair_cell
