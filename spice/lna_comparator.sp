* StrongARM comparator
.subckt lna_comparator inp inn clk sense_en out vdd_cal vss

* Source balance
* The inn pin sees 500 ohm and the inp pin 3 kohm, and the kickback charge at the strobe edge is the same on both.
* Each pin gets the other pin's source resistance in series, built from the pair's own unit, so both filter nodes
* see 3.5 kohm and 1 pF, and the kickback stays common mode.
* 1.5 kohm units, three in parallel on inp and two in series on inn
xbalp1 inp inp_f vss rppd w=4u l=22.88u b=0
xbalp2 inp inp_f vss rppd w=4u l=22.88u b=0
xbalp3 inp inp_f vss rppd w=4u l=22.88u b=0
xbaln1 inn inn_mid vss rppd w=4u l=22.88u b=0
xbaln2 inn_mid inn_f vss rppd w=4u l=22.88u b=0
* end of row, tied off
xbaldummy1 vss vss vss rppd w=4u l=22.88u b=0
xbaldummy2 vss vss vss rppd w=4u l=22.88u b=0

* Input filter caps
* 1.0 pF, 3.5 ns with the source
xcapp inp_f vss cap_cmim w=26u l=26u
xcapn inn_f vss cap_cmim w=26u l=26u

* Enable inverter
* logic load only
xsensep sense_n sense_en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xsensen sense_n sense_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Strobe gate
* The strobe is high only while clk is low and sense_en is high, so the latch evaluates on the falling edge.
* series pair, twice the inverter width
xnorp1 norsrc sense_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1
xnorp2 strobe_raw clk norsrc vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1
* logic load only
xnorn1 strobe_raw sense_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnorn2 strobe_raw clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Strobe buffer
* first stage
xbuf1p strobe_n strobe_raw vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xbuf1n strobe_n strobe_raw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* drives tail and four resets
xbuf2p strobe strobe_n vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=2
xbuf2n strobe strobe_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Tail switch
xtail tail strobe vss vss sg13_lv_nmos w=1u l=2u ng=1   ; limits the pair current, keeps its gm/ID high

* Input pair
* Each side is eight repeated 4 um by 1 um units, 32 um2, for about 1 mV offset sigma from the kit's 3.9 mV um.
* offset unit
xinp1 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp2 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp3 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp4 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp5 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp6 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp7 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinp8 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn1 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn2 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn3 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn4 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn5 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn6 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn7 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
xinn8 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1
* row ends of the pair array, tied off
xindummy1 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1
xindummy2 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1
xindummy3 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1
xindummy4 vss vss vss vss sg13_lv_nmos w=4u l=1u ng=1

* Cross-coupled pair, NMOS
xlatnl1 lat_l lat_r node_l vss sg13_lv_nmos w=4u l=1u ng=2   ; largest offset term after the pair
xlatnl2 lat_l lat_r node_l vss sg13_lv_nmos w=4u l=1u ng=2   ; repeated unit
xlatnr1 lat_r lat_l node_r vss sg13_lv_nmos w=4u l=1u ng=2   ; largest offset term after the pair
xlatnr2 lat_r lat_l node_r vss sg13_lv_nmos w=4u l=1u ng=2   ; repeated unit

* Cross-coupled pair, PMOS
* turns on last, least offset weight
xlatpl lat_l lat_r vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.5u ng=1
xlatpr lat_r lat_l vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.5u ng=1

* Reset switches
* precharge within the low clock phase
xrstl lat_l strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xrstr lat_r strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
* clears the pair drains
xrstnl node_l strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xrstnr node_r strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1

* Latch node buffers
* The NAND inputs load the latch nodes by an amount that depends on the held state, which would favour the
* last decision. Two inverter stages keep the latch nodes loaded alike in every state.
* light load on the latch node
xbufl1p setpre lat_l vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1
xbufl1n setpre lat_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufr1p resetpre lat_r vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1
xbufr1n resetpre lat_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* drives one NAND input
xbufl2p set_n setpre vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xbufl2n set_n setpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufr2p reset_n resetpre vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xbufr2n reset_n resetpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Set-reset latch
* Both latch nodes idle high, which the NAND pair reads as hold.
* logic load only
xsetp1 hold set_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xsetp2 hold hold_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
* series pair
xsetn1 hold set_n setsrc vss sg13_lv_nmos w=1u l=0.13u ng=1
xsetn2 setsrc hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* logic load only
xresetp1 hold_n reset_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
xresetp2 hold_n hold vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1
* series pair
xresetn1 hold_n reset_n resetsrc vss sg13_lv_nmos w=1u l=0.13u ng=1
xresetn2 resetsrc hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Output driver
* drives the logic input and wiring
xoutp out hold_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1
xoutn out hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_comparator
