* LNA core
.subckt lna_core g s d vcas cex0 cex1 cex2 vss

* input device M1
* 32 unit instances, 10 fingers of 2 um at minimum length: Cgs near 0.5 pF and gm/ID near 23 at 600 uA
xm1_01 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_02 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_03 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_04 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_05 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_06 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_07 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_08 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_09 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_10 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_11 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_12 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_13 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_14 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_15 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_16 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_17 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_18 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_19 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_20 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_21 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_22 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_23 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_24 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_25 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_26 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_27 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_28 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_29 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_30 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_31 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10
xm1_32 x g s vss sg13_lv_nmos w=20u l=0.13u ng=10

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
* With the bank at code 4, Cex is 0.65 pF. That moves Re(Zopt) from about 135 ohm to 80 ohm and gives the
* lowest NF at 50 ohm. More Cex brings Zopt closer to 50 ohm but costs S21 and raises NFmin.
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

* estimated wire loads
xwg g vss cparasitic c=25f
xws s vss cparasitic c=20f
xwx x vss cparasitic c=10f
xwd d vss cparasitic c=20f
.ends lna_core
