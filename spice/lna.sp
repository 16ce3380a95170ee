* Emmol LNA top

* The bias loop's wire from MB's drain to the mirror is left open here, so that a bench can break the loop.
.subckt lna_open rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss bdrain_array bdrain_mirror

* input DC block and gate inductor
xcblk rfin g1 lna_dc_block
xlg g1 g ind_q10 l=22n

* matched input array, RF core and its lumped inductors
* Ls of 2.6 nH lifts Re(Zin) to about 44 ohm with Lg's loss and M1's gate resistance. Lg is centred
* between M1's two gate-capacitance views, post-layout and with the kit's pre-layout allowance.
xarray g x s bias rdrain rsource bdrain_array bsource vss lna_input_array
xcore g s d x vdd_rf cex0 cex1 cex2 vss lna_core
xls s vss ind_q10 l=2.6n
xld vdd_rf d ind_q10 l=38n

* output match, its series inductor lumped with a Q of 10
xlm d m ind_q10 l=34n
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

* the closed loop
.subckt lna rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss
xopen rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal vss bdrain bdrain lna_open
.ends lna
