* LNA matched input array
.subckt lna_input_array g x s bias rdrain rsource bdrain bsource vss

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

* replica MR, a full copy of M1
xmr_01 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_02 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_03 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_04 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_05 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_06 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_07 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_08 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_09 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_10 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_11 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_12 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_13 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_14 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_15 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_16 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_17 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_18 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_19 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_20 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_21 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_22 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_23 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_24 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_25 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_26 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_27 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_28 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_29 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_30 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_31 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmr_32 rdrain bias rsource vss sg13_lv_nmos w=20u l=0.13u ng=10

* mirror device MB, 2 units for a ratio of 16
xmb_1 bdrain bias bsource vss sg13_lv_nmos w=20u l=0.13u ng=10
xmb_2 bdrain bias bsource vss sg13_lv_nmos w=20u l=0.13u ng=10

* dummies on vss with two fingers, the row ends first and then the rows above and below
xdummy_01 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_02 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_03 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_04 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_05 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_06 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_07 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_08 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_09 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_10 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_11 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_12 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_13 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_14 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_15 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_16 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdummy_17 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_18 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_19 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_20 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_21 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_22 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_23 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_24 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_25 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_26 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_27 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_28 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_29 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_30 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_31 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_32 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_33 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_34 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_35 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_36 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_37 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2
xdummy_38 vss vss vss vss sg13_lv_nmos w=4u l=2.17u ng=2

.ends lna_input_array
