Emmol bias mirror bench: gate feed resistance

* supply, mirror input and MB's nodes held by the bench
vsupply vdd 0 {vdd}
iref vdd ibias 20u
vdrain drain 0 0.6
vsource source 0 0

* bias held, two test currents out of the gate
vbias bias 0 0.45
itest gate 0 dc 0

xdut ibias bias gate drain source vdd 0 lna_bias_mirror

.control
set num_threads=1
save v(gate)
dc itest 0 -10e-6 -10e-6

* two levels, so any offset at the gate drops out
let rfeed_kohm = (v(gate)[1] - v(gate)[0]) / 10e-6 / 1e3
echo "rfeed_kohm = $&rfeed_kohm"
.endc

.end
