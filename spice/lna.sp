* Emmol LNA top

* The bias loop's wire from MB's drain to the mirror is left open here, so that a bench can break the loop.
.subckt lna_open rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss bdrain_array bdrain_mirror g1 g s d m

* input DC block
xcblk rfin g1 lna_dc_block

* matched input array and RF core
xarray g x s bias rdrain rsource bdrain_array bsource vss lna_input_array
xcore g s d x vdd_rf cex0 cex1 cex2 vss lna_core

* output match, around the board's series inductor
xmatch d m rfout vss lna_output_match

* bias and trim path
xmirror ibias bias g bdrain_mirror bsource vdd vss lna_bias_mirror
xdac iref code0 code1 code2 code3 code4 sense_en ibias b vdd vss lna_dac
xreplica rdrain rsource a vdd_cal vss lna_replica
xpair vdd_cal sense_en a b vss lna_rppd_pair
xcomparator b a clk sense_en cmp vdd_cal vss lna_comparator

* estimated wire loads between blocks
xwbias bias vss cparasitic c=60f
xwibias ibias vss cparasitic c=20f
xwa a vss cparasitic c=40f
xwb b vss cparasitic c=40f
xwcmp cmp vss cparasitic c=15f
xwg1 g1 vss cparasitic c=30f
.ends lna_open

* the closed loop on the 915 MHz board
.subckt lna rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss
xopen rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss bdrain bdrain g1 g s d m lna_open
xboard g1 g s d m vdd_rf vss lna_board
.ends lna

* the closed loop on the 868 MHz board
.subckt lna_868 rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss
xopen rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss bdrain bdrain g1 g s d m lna_open
* lg: Lg + Ls of the 915 MHz board grown by (915/866.5)^2 gives 24.8 nH, and code 1's 20 fF less Ct
* asks 0.2 nH more, which centres the input between the two gate-capacitance views over the corners
* ls: kept, because it sets Re(Zin) with gm and Ct and the replica's source resistor matches its DC drop
* ld: 40 nH, not the scaled 42.4 nH, so that the tank peaks near 925 MHz at tt and ss_hot with the gate
* allowance still peaks near the band
* lm: the 915 MHz value scaled by the same ratio, which keeps S21 at tt
xboard g1 g s d m vdd_rf vss lna_board lg=25n ls=2.6n ld=40n lm=37.9n fq=866.5e6
.ends lna_868
