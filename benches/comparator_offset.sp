Emmol comparator bench: input offset

* Supplies
vcal vdd_cal 0 {vdd}
vsense sense_en 0 {vdd}

* Bench clock, 2 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clock_source clk 50

* Inputs through the pair's source resistances
* inn sits at the pair's common mode behind R_a, and inp ramps behind R_b.
vhold inn_source 0 0.85
rinn inn_source inn 500
.param ramp_start=-12m ramp_stop=12m
vramp inp_source 0 pwl(0 {0.85+ramp_start} 1u {0.85+ramp_start} 17u {0.85+ramp_stop})
rinp inp_source inp 3k

xcomparator inp inn clk sense_en out vdd_cal 0 lna_comparator

.control
set num_threads=1
option method=gear reltol=1e-4
save v(clk) v(out) v(inp) v(inn) v(vdd_cal)

* Run a coarse ramp, then a fine one about its trip
* The ramp steps 24 mV and then 3 mV over 16 decisions, so the fine step is under 0.2 mV.
let pass = 0
let start = -12m
let stop = 12m
dowhile pass < 2
  alterparam ramp_start = $&start
  alterparam ramp_stop = $&stop
  reset
  tran 1n 17.2u
  let half = v(vdd_cal)[0] / 2
  let flip_time = 0
  meas tran flip_time when v(out)=$&half rise=1 from=1u
  if flip_time < 2.4u
    echo "no trip inside the ramp"
    quit 1
  end
  let edge = floor(flip_time * 1e6 - 0.5) * 1e-6 + 0.5e-6
  let before = edge - 5n
  let previous = before - 1u
  let step = (stop - start) / 16
  let ramp_at_edge = start + (stop - start) * (before - 1u) / 16u
  let start = ramp_at_edge - 1.5 * step
  let stop = ramp_at_edge + 0.5 * step
  let pass = pass + 1
end

* Read the inputs at both decisions about the trip
meas tran inp_hi find v(inp) at=$&before
meas tran inn_hi find v(inn) at=$&before
meas tran inp_lo find v(inp) at=$&previous
meas tran inn_lo find v(inn) at=$&previous
let offset_mv = ((inp_hi - inn_hi) + (inp_lo - inn_lo)) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
