* StrongARM comparator
.subckt lna_comparator inp inn clk sense_en out vdd_cal vss

* Source balance
* The inn pin sees 500 ohm and the inp pin 3 kohm, and the kickback charge at the strobe edge is the same on both.
* Each pin gets the other pin's source resistance in series, built from the pair's own unit, so both filter nodes
* see 3.5 kohm and 1 pF, and the kickback stays common mode.
xbalp1 inp inp_f vss rppd w=4u l=22.88u b=0   ; 1.5 kohm unit, three in parallel
xbalp2 inp inp_f vss rppd w=4u l=22.88u b=0   ; same unit
xbalp3 inp inp_f vss rppd w=4u l=22.88u b=0   ; same unit
xbaln1 inn inn_mid vss rppd w=4u l=22.88u b=0 ; same unit, two in series
xbaln2 inn_mid inn_f vss rppd w=4u l=22.88u b=0 ; same unit
xbaldummy1 vss vss vss rppd w=4u l=22.88u b=0 ; end of row, tied off
xbaldummy2 vss vss vss rppd w=4u l=22.88u b=0 ; end of row, tied off

* Input filter caps
xcapp inp_f vss cap_cmim w=26u l=26u   ; 1.0 pF, 3.5 ns with the source
xcapn inn_f vss cap_cmim w=26u l=26u   ; 1.0 pF, 3.5 ns with the source

* Enable inverter
xsensep sense_n sense_en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1   ; logic load only
xsensen sense_n sense_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic load only

* Strobe gate
* The strobe is high only while clk is low and sense_en is high, so the latch evaluates on the falling edge.
xnorp1 norsrc sense_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 ; series pair, twice the inverter width
xnorp2 strobe_raw clk norsrc vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1  ; series pair, twice the inverter width
xnorn1 strobe_raw sense_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; logic load only
xnorn2 strobe_raw clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic load only

* Strobe buffer
xbuf1p strobe_n strobe_raw vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 ; first stage
xbuf1n strobe_n strobe_raw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; first stage
xbuf2p strobe strobe_n vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=2     ; drives tail and four resets
xbuf2n strobe strobe_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1             ; drives tail and four resets

* Tail switch
xtail tail strobe vss vss sg13_lv_nmos w=1u l=2u ng=1   ; limits the pair current, keeps its gm/ID high

* Input pair
* Each side is eight repeated 4 um by 1 um units, 32 um2, for about 1 mV offset sigma from the kit's 3.9 mV um.
xinp1 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp2 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp3 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp4 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp5 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp6 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp7 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinp8 node_l inp_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn1 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn2 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn3 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn4 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn5 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn6 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn7 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit
xinn8 node_r inn_f tail vss sg13_lv_nmos w=4u l=1u ng=1   ; offset unit

* Cross-coupled pair, NMOS
xlatnl1 lat_l lat_r node_l vss sg13_lv_nmos w=4u l=1u ng=2   ; largest offset term after the pair
xlatnl2 lat_l lat_r node_l vss sg13_lv_nmos w=4u l=1u ng=2   ; repeated unit
xlatnr1 lat_r lat_l node_r vss sg13_lv_nmos w=4u l=1u ng=2   ; largest offset term after the pair
xlatnr2 lat_r lat_l node_r vss sg13_lv_nmos w=4u l=1u ng=2   ; repeated unit

* Cross-coupled pair, PMOS
xlatpl lat_l lat_r vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.5u ng=1   ; turns on last, least offset weight
xlatpr lat_r lat_l vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.5u ng=1   ; turns on last, least offset weight

* Reset switches
xrstl lat_l strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1    ; precharge within the low clock phase
xrstr lat_r strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1    ; precharge within the low clock phase
xrstnl node_l strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1  ; clears the pair drains
xrstnr node_r strobe vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1  ; clears the pair drains

* Latch node buffers
* The NAND inputs load the latch nodes by an amount that depends on the held state, which would favour the
* last decision. Two inverter stages keep the latch nodes loaded alike in every state.
xbufl1p setpre lat_l vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1  ; light load on the latch node
xbufl1n setpre lat_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; light load on the latch node
xbufr1p resetpre lat_r vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1 ; light load on the latch node
xbufr1n resetpre lat_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; light load on the latch node
xbufl2p set_n setpre vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1     ; drives one NAND input
xbufl2n set_n setpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; drives one NAND input
xbufr2p reset_n resetpre vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one NAND input
xbufr2n reset_n resetpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; drives one NAND input

* Set-reset latch
* Both latch nodes idle high, which the NAND pair reads as hold.
xsetp1 hold set_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1      ; logic load only
xsetp2 hold hold_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1     ; logic load only
xsetn1 hold set_n setsrc vss sg13_lv_nmos w=1u l=0.13u ng=1           ; series pair
xsetn2 setsrc hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; series pair
xresetp1 hold_n reset_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 ; logic load only
xresetp2 hold_n hold vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1   ; logic load only
xresetn1 hold_n reset_n resetsrc vss sg13_lv_nmos w=1u l=0.13u ng=1   ; series pair
xresetn2 resetsrc hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; series pair

* Output driver
xoutp out hold_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1   ; drives the logic input and wiring
xoutn out hold_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; drives the logic input and wiring

* estimated wire loads, alike on both sides
xwnodel node_l vss cparasitic c=3f
xwnoder node_r vss cparasitic c=3f
xwlatl lat_l vss cparasitic c=3f
xwlatr lat_r vss cparasitic c=3f
xwtail tail vss cparasitic c=3f
xwstrobe strobe vss cparasitic c=5f
xwout out vss cparasitic c=5f

.ends lna_comparator
