* Sense resistor pair
.subckt lna_rppd_pair vdd_cal sense_en a b vss

* Header drive
xinvp gate sense_en vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1   ; pulls the header off within a few ns
xinvn gate sense_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; turns on 0.35 pF of header gate in under 5 ns

* Header switch
* L is 0.2 um rather than minimum to keep the off leakage near 1 nA typical and near 0.1 uA fast and hot.
xheader top gate vdd_cal vdd_cal sg13_lv_pmos w=144u l=0.2u ng=36    ; 700 uA with under 20 mV drop at 1.14 V

* R_a, three units in parallel
* Every unit is 1.5 kohm (w 4 um), so R_a is three in parallel and R_b two in series from one unit.
* The ratio then spreads as sqrt(1/3 + 1/2) of one unit, and 92 um2 a unit keeps that under 0.2%.
xra1 top a vss rppd w=4u l=22.88u b=0   ; 1.5 kohm unit, width for matching
xra2 top a vss rppd w=4u l=22.88u b=0
xra3 top a vss rppd w=4u l=22.88u b=0

* R_b, two units in series
xrb1 top mid vss rppd w=4u l=22.88u b=0 ; same unit as R_a
xrb2 mid b vss rppd w=4u l=22.88u b=0

* Row dummies
* The row is placed as dummy, a1, b1, a2, b2, a3, dummy, so both resistors share one centroid.
xdummy1 vss vss vss rppd w=4u l=22.88u b=0 ; same unit, end of row, tied off
xdummy2 vss vss vss rppd w=4u l=22.88u b=0

.ends lna_rppd_pair
