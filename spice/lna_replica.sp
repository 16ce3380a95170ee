* LNA replica of the input pair

.subckt lna_replica drain source a vcas vss

* cascode, wider than M2
* R_a leaves this cascode about 0.1 V, against 0.4 V or more across M2, and at 16 units MR's drain sat
* 20 mV below M1's (2% of current). At 29 units its lower VGS brings the two drains within 3 mV.
xmc0 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc1 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc2 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc3 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc4 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc5 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc6 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc7 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc8 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc9 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc10 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc11 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc12 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc13 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc14 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc15 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc16 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc17 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc18 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc19 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc20 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc21 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc22 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc23 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc24 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc25 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc26 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc27 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size
xmc28 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, M2's size

* source degeneration
xrs source vss vss rsil w=23.3u l=1.2u   ; 0.75 ohm typical, the DC resistance of Ls at 1.3 nH

* estimated wire loads
* the replica drain runs across the 32 input units, as M1's does in the core
xwdrain drain vss cparasitic c=10f
xwsource source vss cparasitic c=20f
xwa a vss cparasitic c=15f

.ends
