Emmol whole bench: trim, then a 915 MHz tone

.include $ROOT/benches/whole_circuit.inc

* tone of -40 dBm available from 50 ohm, from 14 us
vtone tone_source 0 dc 0 sin(0 6.3246m 915meg 14u)
rsource tone_source rfin 50

* quadrature mixers for the output amplitude
bmix_in mix_in 0 v = v(rfout) * sin(2 * 3.14159265358979 * 915e6 * (time - 14u))
bmix_quad mix_quad 0 v = v(rfout) * cos(2 * 3.14159265358979 * 915e6 * (time - 14u))

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/sar_cal_cosim.vvp sar_cal_cosim.vvp
save v(done) v(rfout) v(mix_in) v(mix_quad)
tran 5n 14.11u

* done must come before the tone
meas tran done_s when v(done)=0.6 rise=1

* amplitude over the last 50 cycles
let cycle = 1 / 915e6
let window_stop = 14u + 100 * cycle
let window_start = 14u + 50 * cycle
meas tran in_phase integ v(mix_in) from=$&window_start to=$&window_stop
meas tran quadrature integ v(mix_quad) from=$&window_start to=$&window_stop
let amplitude = 2 * sqrt(in_phase^2 + quadrature^2) / (window_stop - window_start)
let gain_db = 20 * log10(2 * amplitude / 6.3246m)
let done_us = (done_s - 1u) * 1e6
let tone_points = mean(time ge 14u) * length(time)
let tone_step_ps = (100 * cycle / tone_points) * 1e12
echo "done_us = $&done_us"
echo "gain_db = $&gain_db"
echo "tone_step_ps = $&tone_step_ps"
.endc
.end
