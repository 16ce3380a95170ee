* Whole circuit with its logic, without the supplies, reference, clock and enable sources

.include $ROOT/spice/lna.sp
.include $ROOT/spice/sar_cal_cosim.sp
.include $ROOT/spice/cex_code.sp

* bench reference current from a source of 10 Mohm
rirefsource iref 0 10meg

* clock and enable through 50 ohm
rclock clock_source clk 50
renable enable_source en 50

* held Cex code, static through 1 kohm
vcex0 cex0_source 0 {vdd*cex_bit0}
vcex1 cex1_source 0 {vdd*cex_bit1}
vcex2 cex2_source 0 {vdd*cex_bit2}
rcex0 cex0_source cex0 1k
rcex1 cex1_source cex1 1k
rcex2 cex2_source cex2 1k

* RF load
rload rfout 0 50

xdut rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal 0 lna
xlogic clk en cmp code0 code1 code2 code3 code4 sense_en done vdd 0 sar_cal_cosim
