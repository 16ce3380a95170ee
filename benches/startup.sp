Emmol start-up bench: supplies from zero, then enable and trim

.include $ROOT/benches/whole_dut.inc

* supplies and reference ramped from zero over 20 us
vrf vdd_rf 0 pwl(0 0 20u {vdd})
vana vdd 0 pwl(0 0 20u {vdd})
vcal vdd_cal 0 pwl(0 0 20u {vdd})
iiref 0 iref pwl(0 0 20u 10u)

* clock from 20.5 us, once the supplies are up, and enable 5 us after them
vclock clock_source 0 pulse(0 {vdd} 20.5u 2n 2n 498n 1u)
venable enable_source 0 pwl(0 0 25u 0 25.002u {vdd})

* RF source at rest
rsource rfin 0 50

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/sar_cal_cosim.vvp sar_cal_cosim.vvp
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vrf) i(vcal)
tran 5n 38u

* done time from enable
meas tran done_s when v(done)=0.6 rise=1
let done_us = (done_s - 25u) * 1e6

* core current in the microsecond after done
let window_start = done_s + 0.5u
let window_stop = done_s + 1u
let rf_current = -i(vrf)
let cal_current = -i(vcal)
meas tran core_a avg rf_current from=$&window_start to=$&window_stop
meas tran sense_a avg cal_current from=$&window_start to=$&window_stop

* core current before enable, which shows that the bias loop started
meas tran idle_a avg rf_current from=24u to=25u

let core_ua = core_a * 1e6
let sense_ua = sense_a * 1e6
let idle_ua = idle_a * 1e6
let bits = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6) + 8*(v(code3) gt 0.6) + 16*(v(code4) gt 0.6)
let code = bits[length(bits) - 1]
echo "done_us = $&done_us"
echo "core_ua = $&core_ua"
echo "idle_ua = $&idle_ua"
echo "sense_ua = $&sense_ua"
echo "code = $&code"
.endc
.end
