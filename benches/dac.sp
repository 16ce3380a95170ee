Emmol current DAC bench: reference sink ratio

* supply, code 16 held, sense_en raised at 2 us
vsupply vdd 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vsense sense_en 0 pwl(0 0 2u 0 2.01u {vdd})

* bench reference current from a source of 10 Mohm, read at the pin
iref vdd iref_source 10u
rirefsource iref_source 0 10meg
vpin iref_source iref 0

* node b and the mirror input held near their levels in the loop
vb b 0 0.85
vibias ibias 0 0.87

xdut iref code0 code1 code2 code3 code4 sense_en ibias b vdd 0 lna_dac

.control
set num_threads=1
save i(vpin) i(vb) v(iref) v(xdut.sinkd)
tran 20n 20u

* The ratio is taken against the pin current, because the 10 Mohm source resistor takes about 0.5%.
meas tran pin_current avg i(vpin) from=18u to=20u
meas tran sink_current avg i(vb) from=18u to=20u
meas tran diode_v avg v(iref) from=18u to=20u
meas tran sink_drain_v avg v(xdut.sinkd) from=18u to=20u
let sink_ratio = -sink_current / pin_current
let drain_difference_mv = (sink_drain_v - diode_v) * 1e3
set numdgt=6
print sink_ratio
print drain_difference_mv
.endc

.end
