Emmol output match bench: shunt and series capacitance at 915 MHz

* drive d at the drain's DC level, m and rfout held, current read at vss
vdrive d1 0 dc {vdd} ac 1
vm1 m1 0 dc {vdd}
vout1 rfout1 0 dc 0
vground1 vss1 0 dc 0
xshunt d1 m1 rfout1 vss1 lna_output_match

* drive m in a second copy, current read at rfout
vd2 d2 0 dc {vdd}
vdrive_m m2 0 dc {vdd} ac 1
vout2 rfout2 0 dc 0
vground2 vss2 0 dc 0
xseries d2 m2 rfout2 vss2 lna_output_match

.control
set num_threads=1
save i(vground1) i(vout2)
ac lin 1 915meg 915meg

* capacitance from the imaginary part of each transadmittance
let omega = 2 * pi * 915e6
let cshunt_pf = imag(i(vground1)) / omega * 1e12
let cseries_pf = imag(i(vout2)) / omega * 1e12
echo "cshunt_pf = $&cshunt_pf"
echo "cseries_pf = $&cseries_pf"
.endc

.end
