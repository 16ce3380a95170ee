* Whole circuit with its logic, as the trim and whole benches drive it

.include $ROOT/spice/lna.sp
.include $ROOT/spice/sar_cal_cosim.sp

* supplies, each with its own source so that its current can be read
vrf vdd_rf 0 {vdd}
vana vdd 0 {vdd}
vcal vdd_cal 0 {vdd}

* bench reference current, from a source of 10 Mohm
iiref 0 iref 10u
rirefsource iref 0 10meg

* 1 MHz clock and enable, through 50 ohm with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 1u 0 1.002u {vdd})
renable enable_source en 50

* Cex code 4, static through 1 kohm
vcex0 cex0_source 0 0
vcex1 cex1_source 0 0
vcex2 cex2_source 0 {vdd}
rcex0 cex0_source cex0 1k
rcex1 cex1_source cex1 1k
rcex2 cex2_source cex2 1k

* RF load
rload rfout 0 50

xdut rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal 0 lna
xlogic clk en cmp code0 code1 code2 code3 code4 sense_en done vdd 0 sar_cal_cosim
