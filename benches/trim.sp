Emmol trim bench: enable to 1 us after done

.include $ROOT/benches/whole_circuit.inc

* RF source at rest
rsource rfin 0 50

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/sar_cal_cosim.vvp sar_cal_cosim.vvp
save v(vdd) v(done) v(sense_en) v(code0) v(code1) v(code2) v(code3) v(code4) i(vrf) i(vana) i(vcal)
tran 5n 14u

* done time
meas tran done_s when v(done)=0.6 rise=1
let done_us = (done_s - 1u) * 1e6

* currents in the microsecond after done, as delivered current
let window_start = done_s + 0.5u
let window_stop = done_s + 1u
let rf_current = -i(vrf)
let analog_current = -i(vana)
let cal_current = -i(vcal)
meas tran core_a avg rf_current from=$&window_start to=$&window_stop
meas tran analog_a avg analog_current from=$&window_start to=$&window_stop
meas tran sense_a avg cal_current from=$&window_start to=$&window_stop

* sense current during the third trial, which shows its sign and size
meas tran sense_trial_a avg cal_current from=8.6u to=8.9u

let core_ua = core_a * 1e6
let sense_ua = sense_a * 1e6
let sense_trial_ua = sense_trial_a * 1e6
let bits = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6) + 8*(v(code3) gt 0.6) + 16*(v(code4) gt 0.6)
let code = bits[length(bits) - 1]
let supply_v = v(vdd)[length(bits) - 1]
let power_mw = (core_a + analog_a + sense_a + 10u) * supply_v * 1e3
echo "done_us = $&done_us"
echo "core_ua = $&core_ua"
echo "sense_ua = $&sense_ua"
echo "sense_trial_ua = $&sense_trial_ua"
echo "power_mw = $&power_mw"
echo "code = $&code"

* trim sequence every 10 ns, written to trim_sequence.txt for the datasheet
set sequence_plot = $curplot
setplot new
compose time start=0 stop=14u step=10n
setscale time
let code = interpolate({$sequence_plot}.bits)
let core_ua = interpolate({$sequence_plot}.rf_current) * 1e6
let sense_ua = interpolate({$sequence_plot}.cal_current) * 1e6
let sense_en = interpolate({$sequence_plot}.v(sense_en))
let done = interpolate({$sequence_plot}.v(done))
set wr_singlescale
set wr_vecnames
wrdata trim_sequence.txt code core_ua sense_ua sense_en done
.endc
.end
