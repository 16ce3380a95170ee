* Output L-match capacitors
.subckt lna_output_match d m rfout vss

* shunt capacitor at the drain
* With Ld of 38 nH it tunes the drain tank, and with the series branch it lifts 50 ohm to about 1 kohm.
* The tank is centred near 950 MHz at tt, so that cap_cmim at +10% (ss_hot) still peaks near 900 MHz.
xcshunt d vss cap_cmim w=30u l=30u

* output DC block
* 10 pF keeps vdd_rf off rfout; its -17 ohm at 915 MHz is absorbed into the series match inductor
* Two units of 5 pF, because one cmim may hold at most 5625 um2 of MIM (MIM.g).
* Top plates on m, so the Metal5 plates' substrate capacitance sits at the 50 ohm port.
xcblock1 m rfout cap_cmim w=57.68u l=57.68u
xcblock2 m rfout cap_cmim w=57.68u l=57.68u

.ends lna_output_match
