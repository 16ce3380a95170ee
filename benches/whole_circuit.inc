* Whole circuit with its logic, as the trim and whole benches drive it

.include $ROOT/benches/whole_dut.inc

* supplies, each with its own source so that its current can be read
vrf vdd_rf 0 {vdd}
vana vdd 0 {vdd}
vcal vdd_cal 0 {vdd}

* bench reference current
iiref 0 iref 10u

* 1 MHz clock with 2 ns edges, enable at 1 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
venable enable_source 0 pwl(0 0 1u 0 1.002u {vdd})
