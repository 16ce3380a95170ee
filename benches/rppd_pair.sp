Emmol sense resistor pair bench: R_b over R_a

* supply, header on
vsupply vdd_cal 0 {vdd}
ven sense_en 0 {vdd}

* bench sinks at a and b, stepped between two levels
ia a 0 dc 600u
ib b 0 dc 100u

xdut vdd_cal sense_en a b 0 lna_rppd_pair

.control
set num_threads=1
save v(a) v(b)

* Step one sink at a time: the other node then follows only the header's drop, which cancels.
dc ia 600u 300u -300u
let r_a_ohm = ((v(a)[1] - v(a)[0]) - (v(b)[1] - v(b)[0])) / 300e-6
dc ib 100u 50u -50u
let r_b_ohm = ((v(b)[1] - v(b)[0]) - (v(a)[1] - v(a)[0])) / 50e-6
let r_a_ohm = dc1.r_a_ohm
let r_ratio = r_b_ohm / r_a_ohm
set numdgt=9
print r_a_ohm
print r_b_ohm
print r_ratio
.endc

.end
