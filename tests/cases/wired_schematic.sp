* Two-unit cell
.subckt pair_cell a b g vss
* two units
xu1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2
xu2 b g a vss sg13_lv_nmos w=4u l=0.13u ng=2   ; mirrored
xr1 a mid vss rppd w=1u l=2u
xr2 mid b vss rppd w=1u l=2u
.ends pair_cell
