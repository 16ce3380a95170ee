* Output L-match
.subckt lna_output_match d rfout vss

* shunt capacitor at the drain
* With Ld of 38 nH it tunes the drain tank, and with the series branch it lifts 50 ohm to about 1 kohm.
* The tank is centred near 950 MHz at tt, so that cap_cmim at +10% (ss_hot) still peaks near 900 MHz.
xcshunt d vss cap_cmim w=30u l=30u

* series match inductor, Q of 10
xlm d m ind_q10 l=34n

* output DC block
* 10 pF keeps vdd_rf off rfout; its -17 ohm at 915 MHz is absorbed into the series branch
xcblock m rfout cap_cmim w=81.6u l=81.6u

* estimated wire loads
xwm m vss cparasitic c=15f
xwo rfout vss cparasitic c=30f
.ends lna_output_match
