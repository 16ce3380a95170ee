* LNA bias mirror

.subckt lna_bias_mirror ibias bias gate drain source vdd vss

* mirror source resistor, MB's 2 units sit in the input array
xrs source vss vss rsil w=1.456u l=1.2u                       ; 12 ohm, 16 x the replica source resistor

* cascode copy
* Gate at vdd and the cascode's current density, so the mirror drain follows the input drain
* across supply and corners. The drain ends about 26 mV low at every corner, because the copy
* runs near the edge of saturation, and the DAC centre absorbs that offset.
xmc ibias vdd drain vss sg13_lv_nmos w=20u l=0.25u ng=10   ; cascode unit, same current density

* level shift below the mirror drain
xmd shift shift drain drain sg13_lv_pmos w=80u l=0.5u ng=16   ; low density, about 0.1 V less than the feedback device
xms shift bias vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; 2 mirror fingers, about 3.7 uA, scales with the mirror current

* start-up sink
* Without it the loop can rest with the bias node at zero, because the shift sink is then off.
xmk shift vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1   ; weak, well below 1 uA

* gate drive from the cascode drain
xmg bias shift ibias ibias sg13_lv_pmos w=4u l=1u ng=2   ; high density, holds ibias about 0.1 V above the mirror drain
xmf bias bias vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; 2 mirror fingers, about 3.7 uA, sets the fall rate of the bias node

* decoupling and gate feed
xcb bias vss cap_cmim w=40u l=40u   ; 2.4 pF, keeps the loop stable with the replica gates
xrf bias gate vss rppd w=1u l=25u   ; 6.5 kohm, 70 ns into the 11 pF at the gate, larger is quieter but slower

.ends
