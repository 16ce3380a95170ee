comparator trip point

* Supplies
vcal vdd_cal 0 {vdd}
vsense sense_en 0 {vdd}

* Bench clock, 2 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock clock_source clk 50

* Sense pair and comparator
xpair vdd_cal sense_en a b 0 lna_rppd_pair
xcomparator b a clk sense_en out vdd_cal 0 lna_comparator

* Sink cascode bias
vcascode cascode_gate 0 {0.65*vdd}

* Replica stand-in, ramped across the balance
* Both sinks are wide-swing cascode mirrors, so each copies its bench current closely and has a high drain impedance.
.param ramp_start=582u ramp_stop=618u
iramp 0 replica_gate pwl(0 {ramp_start} 1u {ramp_start} 17u {ramp_stop})
xreplica_diode_cascode replica_gate cascode_gate replica_low 0 sg13_lv_nmos w=100u l=0.5u ng=20
xreplica_diode replica_low replica_gate 0 0 sg13_lv_nmos w=100u l=1u ng=20
vreplica a replica_drain 0
xreplica_cascode replica_drain cascode_gate replica_source 0 sg13_lv_nmos w=100u l=0.5u ng=20
xreplica_sink replica_source replica_gate 0 0 sg13_lv_nmos w=100u l=1u ng=20

* Reference sink, 100 uA
ireference 0 reference_gate 100u
xreference_diode_cascode reference_gate cascode_gate reference_low 0 sg13_lv_nmos w=20u l=0.5u ng=4
xreference_diode reference_low reference_gate 0 0 sg13_lv_nmos w=20u l=1u ng=4
vreference b reference_drain 0
xreference_cascode reference_drain cascode_gate reference_source 0 sg13_lv_nmos w=20u l=0.5u ng=4
xreference_sink reference_source reference_gate 0 0 sg13_lv_nmos w=20u l=1u ng=4

.control
set num_threads=1
option method=gear reltol=1e-4
save v(clk) v(out) v(a) v(b) v(xpair.top) v(vdd_cal) i(vreplica) i(vreference)

* Run a coarse ramp, then a fine one about its trip
* The ramp rises 36 uA and then 4.5 uA over 16 decisions, so the fine step is under 0.05% of the balance.
let pass = 0
let start = 582u
let stop = 618u
dowhile pass < 2
  alterparam ramp_start = $&start
  alterparam ramp_stop = $&stop
  reset
  tran 1n 17.2u
  let half = v(vdd_cal)[0] / 2
  meas tran flip_time when v(out)=$&half rise=1 from=1u
  if flip_time < 2.4u
    echo "trip outside the ramp"
    quit 1
  end
  let edge = floor(flip_time * 1e6 - 0.5) * 1e-6 + 0.5e-6
  let before = edge - 5n
  let previous = before - 1u
  let source_at_edge = start + (stop - start) * (before - 1u) / 16u
  let start = source_at_edge - 3.375u
  let stop = source_at_edge + 1.125u
  let pass = pass + 1
end

* Read both decisions about the trip
meas tran top_hi find v(xpair.top) at=$&before
meas tran a_hi find v(a) at=$&before
meas tran b_hi find v(b) at=$&before
meas tran current_hi find i(vreplica) at=$&before
meas tran top_lo find v(xpair.top) at=$&previous
meas tran a_lo find v(a) at=$&previous
meas tran b_lo find v(b) at=$&previous
meas tran current_lo find i(vreplica) at=$&previous
meas tran supply find v(vdd_cal) at=$&before

* Express the trip against the static balance
let balance_hi = current_hi * (top_hi - b_hi) / (top_hi - a_hi)
let balance_lo = current_lo * (top_lo - b_lo) / (top_lo - a_lo)
let trip_current = (current_hi + current_lo) / 2
let balance = (balance_hi + balance_lo) / 2
let trip_error = (trip_current / balance - 1) * 100
let trip_step = (current_hi - current_lo) / balance * 100
let header_drop = (supply - top_hi) * 1000
let trip_ua = trip_current * 1e6
let balance_ua = balance * 1e6
let input_common = (a_hi + b_hi) / 2

* Time the decision at the trip edge
meas tran decision_delay trig v(clk) val=$&half fall=1 from=$&edge targ v(out) val=$&half rise=1 from=$&edge
let decision_ns = decision_delay * 1e9

echo "trip_error_pct = $&trip_error"
echo "trip_step_pct = $&trip_step"
echo "trip_ua = $&trip_ua"
echo "balance_ua = $&balance_ua"
echo "decision_ns = $&decision_ns"
echo "header_drop_mv = $&header_drop"
echo "input_common_v = $&input_common"
.endc

.end
