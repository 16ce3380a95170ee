* Input DC block
.subckt lna_dc_block rfin g1

* 10 pF is -17 ohm at 915 MHz, absorbed into Lg
* Two units of 5 pF, because one cmim may hold at most 5625 um2 of MIM (MIM.g).
* Top plates on g1, so the Metal5 plates' substrate capacitance sits at the 50 ohm port.
xcblk1 g1 rfin cap_cmim w=57.68u l=57.68u
xcblk2 g1 rfin cap_cmim w=57.68u l=57.68u

.ends lna_dc_block
