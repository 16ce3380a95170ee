Emmol input DC block bench: series capacitance at 915 MHz

* drive g1 at a gate-like DC level, current read at rfin
vdrive g1 0 dc {vdd} ac 1
vin rfin 0 dc 0
xdut rfin g1 lna_dc_block

.control
set num_threads=1
save i(vin)
ac lin 1 915meg 915meg

* capacitance from the imaginary part of the transadmittance
let omega = 2 * pi * 915e6
let cblk_pf = imag(i(vin)) / omega * 1e12
echo "cblk_pf = $&cblk_pf"
.endc

.end
