Trim logic co-simulation check

* Logic under test
.include $ROOT/spice/sar_cal_cosim.sp
xlogic clk en cmp code0 code1 code2 code3 code4 sense_en done vdd 0 sar_cal_cosim

* Supplies and stimulus
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0.5u 150p 150p 0.49985u 1u)
venable en 0 pwl(0 0 1u 0 1.00015u {vdd})

* Comparator stand-in, cmp high while the code is above the threshold
.param threshold=19
bcompare above 0 v = (((v(code0) > vdd/2) + 2*(v(code1) > vdd/2) + 4*(v(code2) > vdd/2)
+ + 8*(v(code3) > vdd/2) + 16*(v(code4) > vdd/2)) > threshold + 0.5) ? vdd : 0
aabove [above clk] [above_d clk_d] stand_in_input
aclock_bar clk_d clk_bar_d stand_in_inverter
alatch above_d clk_bar_d null null cmp_d null stand_in_latch
acmp [cmp_d] [cmp] stand_in_output
.model stand_in_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model stand_in_inverter d_inverter rise_delay=20p fall_delay=20p
.model stand_in_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p
.model stand_in_output dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

.options num_threads=1 method=gear reltol=1e-4

.control
* Link the compiled logic into the run folder, where the wrapper looks for it
shell ln -sf $ROOT/build/rtl/sar_cal_cosim.vvp sar_cal_cosim.vvp

save v(code0) v(code1) v(code2) v(code3) v(code4) v(sense_en) v(done) v(cmp)
tran 10n 12u
meas tran sense_on_s when v(sense_en)=0.6 rise=1
meas tran sense_off_s when v(sense_en)=0.6 fall=1
meas tran done_s when v(done)=0.6 rise=1
let bits = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6) + 8*(v(code3) gt 0.6) + 16*(v(code4) gt 0.6)
let final_code = bits[length(bits) - 1]
let done_us = (done_s - 1u) * 1e6
let sense_on_us = (sense_on_s - 1u) * 1e6
let sense_off_us = (sense_off_s - 1u) * 1e6
let done_level = v(done)[length(bits) - 1]
let sense_level = v(sense_en)[length(bits) - 1]
echo "final_code = $&final_code"
echo "done_us = $&done_us"
echo "sense_on_us = $&sense_on_us"
echo "sense_off_us = $&sense_off_us"
echo "done_level_v = $&done_level"
echo "sense_level_v = $&sense_level"
wrdata cosim_check.txt v(code4) v(code3) v(code2) v(code1) v(code0) v(sense_en) v(done) v(cmp)
.endc
.end
