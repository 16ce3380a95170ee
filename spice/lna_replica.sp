* LNA replica of the input pair

.subckt lna_replica drain source a vcas vss

* cascode, wider than M2
* R_a leaves this cascode about 0.1 V, against 0.4 V or more across M2, and at 16 units MR's drain sat
* 20 mV below M1's (2% of current). At 29 units its lower VGS brings the two drains within 3 mV.
* every unit is M2's size
xmc0 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc1 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc2 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc3 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc4 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc5 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc6 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc7 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc8 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc9 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc10 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc11 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc12 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc13 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc14 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc15 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc16 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc17 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc18 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc19 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc20 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc21 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc22 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc23 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc24 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc25 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc26 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc27 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10
xmc28 a vcas drain vss sg13_lv_nmos w=20u l=0.25u ng=10

* source degeneration
* Five units in parallel give 1.60 ohm at tt, with 94 mohm of drawn wiring in series. That is 0.2 ohm above
* the DC resistance of Ls (1.495 ohm), which centres M1 against the replica over the corners and crossings.
* They are rppd, with a low temperature coefficient, because the model of Ls keeps its resistance fixed.
xrs1 source vss vss rppd w=25.0u l=0.5u b=0
xrs2 source vss vss rppd w=25.0u l=0.5u b=0
xrs3 source vss vss rppd w=25.0u l=0.5u b=0
xrs4 source vss vss rppd w=25.0u l=0.5u b=0
xrs5 source vss vss rppd w=25.0u l=0.5u b=0

.ends
