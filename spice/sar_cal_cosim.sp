* Trim logic co-simulation wrapper

.subckt sar_cal_cosim clk en cmp code0 code1 code2 code3 code4 sense_en done vdd vss

* Sample inputs at half supply
ainput [%vd(cmp vss) %vd(en vss) %vd(clk vss)] [cmp_d en_d clk_d] logic_input

* Run the logic in Icarus
alogic [cmp_d en_d clk_d] [done_d sense_en_d code4_d code3_d code2_d code1_d code0_d] null logic_core

* Drive outputs with standard-cell edges
aoutput [done_d sense_en_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(done vss) %vd(sense_en vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ logic_output

* Bridge levels follow the vdd parameter, because a bridge can't take them
* from a node. The vdd pin carries no current.
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* ngspice lowercases model strings, so an absolute path breaks under a folder
* with capitals. The compiled logic is opened from the working directory, and
* every deck links build/rtl/sar_cal_cosim.vvp into its run folder before the
* first analysis. Only one analysis per ngspice process can run the logic.
.model logic_core d_cosim simulation="ivlng" sim_args=["sar_cal_cosim.vvp"] delay=250p

.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
.ends sar_cal_cosim
