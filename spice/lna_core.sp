* LNA core
.subckt lna_core g s d x vcas cex0 cex1 cex2 vss

* cascode M2
* half of M1's width at 0.25 um: cascode gain above 30 with under 0.25 pF on node x
xm2_01 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_02 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_03 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_04 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_05 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_06 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_07 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_08 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_09 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_10 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_11 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_12 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_13 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_14 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_15 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10
xm2_16 d vcas x vss sg13_lv_nmos w=20u l=0.25u ng=10

* fixed part of Cex
* At the held code 2 (spice/cex_code.sp), Cex is 0.59 pF, which brings Re(Zopt) from about 135 ohm to near
* 70 ohm. More Cex brings Zopt closer to 50 ohm but costs S21 and raises NFmin. Codes 0 to 7 move Ct by
* -40 to +100 fF around the held code, about -4 to +10 ohm of input reactance at 915 MHz.
xcex_fixed g s cap_cmim w=19u l=19u

* Cex bank
* 20 fF units on the binary code, each under its own switch to the source
xcex0 g b0 cap_cmim w=3.65u l=3.65u
xsw0 b0 cex0 s vss sg13_lv_nmos w=1u l=0.13u ng=1
xcex1_1 g b1 cap_cmim w=3.65u l=3.65u
xcex1_2 g b1 cap_cmim w=3.65u l=3.65u
xsw1 b1 cex1 s vss sg13_lv_nmos w=2u l=0.13u ng=2
xcex2_1 g b2 cap_cmim w=3.65u l=3.65u
xcex2_2 g b2 cap_cmim w=3.65u l=3.65u
xcex2_3 g b2 cap_cmim w=3.65u l=3.65u
xcex2_4 g b2 cap_cmim w=3.65u l=3.65u
xsw2 b2 cex2 s vss sg13_lv_nmos w=4u l=0.13u ng=4

* cascode gate bypass
* 2 pF holds M2's gate at ground for RF, so the cascode stays stable to 10 GHz
xcvcas vcas vss cap_cmim w=36.5u l=36.5u

.ends lna_core
