LNA core alone with the held Cex code

* Supplies and the Cex code
vcascode vcas 0 {vdd}
.include $ROOT/spice/cex_code.sp
vcode0 cex0 0 {vdd*cex_bit0}
vcode1 cex1 0 {vdd*cex_bit1}
vcode2 cex2 0 {vdd*cex_bit2}

* Cascode held at DC, with M1's 600 uA drawn from its source
vdrain d 0 {vdd}
iinput_drain x 0 600u

* RF drive on the gate, source held at ground
vgate g 0 dc 0.45 ac 1
vsource s 0 0

xcore g s d x vcas cex0 cex1 cex2 0 lna_core

.control
set num_threads=1
save i(vsource) v(x)
op
let cascode_source_v = v(x)
echo "cascode_source_v = $&cascode_source_v"
ac lin 1 915meg 915meg

* capacitance from the gate to the source, from the current into the source
let cex_pf = imag(i(vsource)) / (2 * pi * 915e6) * 1e12
echo "cex_pf = $&cex_pf"
.endc
.end
