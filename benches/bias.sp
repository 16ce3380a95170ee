Emmol bias bench: loop gain of the bias mirror at code 16

* supplies and reference
vrf vdd_rf 0 {vdd}
vana vdd 0 {vdd}
vcal vdd_cal 0 {vdd}
iiref 0 iref 10u
rirefsource iref 0 10meg

* code 16, the held Cex code, clock held high so the comparator rests in reset
vhigh high 0 {vdd}
vsense sense_source 0 0
rsense sense_source sense_en 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 high code4 1k
vcex0 cex0_source 0 {vdd*cex_bit0}
vcex1 cex1_source 0 {vdd*cex_bit1}
vcex2 cex2_source 0 {vdd*cex_bit2}
rcex0 cex0_source cex0 1k
rcex1 cex1_source cex1 1k
rcex2 cex2_source cex2 1k
rclk high clk 1k

* RF ports at 50 ohm
rsource rfin 0 50
rload rfout 0 50

* the analog top, with Tian's probe in the wire from MB's drain to the mirror's cascode
xdut rfin rfout iref clk cex0 cex1 cex2 code0 code1 code2 code3 code4 sense_en cmp vdd_rf vdd vdd_cal 0 probe bdrain g1 g s d m lna_open
xboard g1 g s d m vdd_rf 0 lna_board
.include $ROOT/spice/lna.sp
.include $ROOT/spice/cex_code.sp
vprobe probe bdrain dc 0 ac 0
iprobe 0 probe dc 0 ac 0

* held DAC reference
* The hold node floats while sense_en is high, so an operating point alone lets it drift to its leakage
* balance. A 1 Mohm feed, set to the voltage sampled with the sense path off, stands in for the 2 pF hold
* capacitor during a trial. It starts at 1 Tohm so that it does not load iref while the reference tracks.
* The hold node is outside the mirror's loop.
vholdset holdset 0 0
rholdset holdset xdut.xdac.hold 1e12

.control
set num_threads=1

* sense path off
op
let core_off = -i(vrf) * 1e6
set core_off_ua = $&core_off
let supply = v(vdd)
let held = v(xdut.xdac.hold)
set supply_v = $&supply
set held_v = $&held

* voltage injection, then current injection
alter vprobe acmag = 1
ac dec 40 1k 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g
alter iprobe acmag = 0

* sense path on
alter vsense dc = $supply_v
alter vholdset dc = $held_v
alter rholdset resistance = 1e6
op
let core_on = -i(vrf) * 1e6
let sense_on = -i(vcal) * 1e6
set core_on_ua = $&core_on
set sense_on_ua = $&sense_on
alter vprobe acmag = 1
ac dec 40 1k 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g

* loop gain from both injections, off in ac1 and ac2, on in ac3 and ac4
let loop_off = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(probe) - ac1.v(probe)*ac2.i(vprobe)) + ac1.v(probe) + ac2.i(vprobe)))
let loop_on = -1/(1 - 1/(2*(ac3.i(vprobe)*ac4.v(probe) - ac3.v(probe)*ac4.i(vprobe)) + ac3.v(probe) + ac4.i(vprobe)))
let magnitude_off = abs(loop_off)
let magnitude_on = abs(loop_on)
let phase_off = 180/pi*cph(loop_off)
let phase_on = 180/pi*cph(loop_on)
let gain_off = db(loop_off)
let gain_on = db(loop_on)
meas ac loop_off_db find gain_off at=1k
meas ac loop_on_db find gain_on at=1k
meas ac unity_off_hz when magnitude_off=1 fall=1
meas ac unity_on_hz when magnitude_on=1 fall=1
meas ac phase_off_deg find phase_off at=unity_off_hz
meas ac phase_on_deg find phase_on at=unity_on_hz

let phase_margin_off_deg = 180 + phase_off_deg
let phase_margin_on_deg = 180 + phase_on_deg
let phase_margin_deg = min(phase_margin_off_deg, phase_margin_on_deg)
let unity_off_mhz = unity_off_hz / 1e6
let unity_on_mhz = unity_on_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_off_deg = $&phase_margin_off_deg"
echo "phase_margin_on_deg = $&phase_margin_on_deg"
echo "unity_off_mhz = $&unity_off_mhz"
echo "unity_on_mhz = $&unity_on_mhz"
echo "loop_off_db = $&loop_off_db"
echo "loop_on_db = $&loop_on_db"
echo "core_off_ua = $core_off_ua"
echo "core_on_ua = $core_on_ua"
echo "sense_on_ua = $sense_on_ua"
.endc
.end
