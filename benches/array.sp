input array ratio

* Supply and mirror current
vsupply vdd 0 {vdd}
ibias vdd bdrain 37.5u

* Array with MB as a diode and both gates on bias
xarray g x s bias rdrain rsource bdrain bsource 0 lna_input_array
vdiode bdrain bias 0
vgate g bias 0
vmirror bsource 0 0

* Drains held at one voltage, sources at ground
vdrains drains 0 0.6
vm1_drain drains x 0
vmr_drain drains rdrain 0
vm1_source s 0 0
vmr_source rsource 0 0

.control
set num_threads=1
op
let m1 = i(vm1_drain)
let mr = i(vmr_drain)
let m1_ua = m1 * 1e6
let mr_ua = mr * 1e6
let ratio_pct = (m1 / mr - 1) * 100
echo "m1_ua = $&m1_ua"
echo "mr_ua = $&mr_ua"
echo "ratio_pct = $&ratio_pct"
.endc

.end
