* LNA bias current DAC

.subckt lna_dac iref code0 code1 code2 code3 code4 sense_en ibias b vdd vss

* input inverters, minimum size, driving switch gates only
xip0 codeb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin0 codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 codeb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin1 codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 codeb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin2 codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 codeb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin3 codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip4 codeb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin4 codeb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xipe senseb sense_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xine senseb sense_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* drives the sink switch gate
xipf sensed senseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinf sensed senseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference diode
* NMOS diode, because iref flows into the pin from a high-impedance source at vdd.
* long unit, 2 uA, strong inversion for 0.2% sink matching
xnr0 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1
xnr1 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1
xnr2 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1
xnr3 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1
xnr4 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1
xnrs refs vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; sink switch copy, same current density and drop

* reference sink, 10 x iref while sense_en is high
* The sink is switched at both ends, so its channel floats and keeps its charge when the header
* drops node b. Otherwise that charge is drawn from iref and the DAC takes 2 us to recover.
* long unit, 2 uA, strong inversion for 0.2% sink matching
xns0 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns1 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns2 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns3 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns4 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns5 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns6 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns7 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns8 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns9 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns10 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns11 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns12 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns13 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns14 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns15 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns16 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns17 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns18 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns19 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns20 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns21 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns22 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns23 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns24 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns25 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns26 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns27 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns28 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns29 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns30 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns31 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns32 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns33 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns34 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns35 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns36 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns37 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns38 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns39 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns40 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns41 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns42 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns43 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns44 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns45 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns46 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns47 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns48 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1
xns49 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1

* dummies of the same long unit on vss, at both ends of every row of the array
xnd0 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd1 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd2 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd3 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd4 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd5 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd6 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd7 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd8 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd9 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd10 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd11 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd12 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd13 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd14 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd15 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd16 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd17 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd18 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd19 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd20 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1
xnd21 vss vss vss vss sg13_lv_nmos w=2u l=20u ng=1

* sink switches
xnss sinks sensed vss vss sg13_lv_nmos w=20u l=0.13u ng=10    ; about 10 x the copy, full gate drive, far below 10 nA when off
xnsd b sensed sinkd vss sg13_lv_nmos w=20u l=0.13u ng=10       ; drain side switch, same size

* held copy of iref for the steps
* The step reference samples iref while sense_en is low and holds it while high, so the sink's
* gate charge, which kicks iref by up to 0.1 V when sense_en rises, never reaches the current DAC.
* track switch, wide enough to track onto 4 pF within 2 us at ss_cold, complementary against injection
xthn iref senseb hold vss sg13_lv_nmos w=2u l=0.13u ng=1
xthp iref sensed hold vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 4 pF hold against switch charge injection and the step unit's gate current (0.34 nA at ff, 85 C)
xch0 hold vss cap_cmim w=36.5u l=36.5u
xch1 hold vss cap_cmim w=36.5u l=36.5u

* PMOS reference branch
xnf pref hold vss vss sg13_lv_nmos w=2u l=14.4u ng=1     ; unit at 0.72 x length, 2.8 uA, sets the step
* diode unit, moderate inversion for output headroom
xpr0 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpr1 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpr2 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* base, 28.5 steps, code 0 at 0.65 x nominal
* current unit, 0.9 uA
xpb0 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb1 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb2 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb3 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb4 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb5 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb6 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb7 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb8 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb9 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb10 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb11 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb12 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb13 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb14 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb15 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb16 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb17 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb18 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb19 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb20 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb21 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb22 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb23 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb24 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb25 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb26 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpb27 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* half step, two units in series
xph0 half pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xph1 ibias pref half vdd sg13_lv_pmos w=2u l=2u ng=1

* half step while sense_en is low
* The search runs half a step low, so the held current is centred on the target.
* While sense_en is high the half step is dumped to vss rather than stopped, so its units stay
* in saturation and do not kick pref when sense_en falls.
xpi0 idle0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpi1 idle1 pref idle0 vdd sg13_lv_pmos w=2u l=2u ng=1
xpis ibias sensed idle1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, carries half a step
xnid idle1 sensed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; dumps the half step while sense_en is high

* dummies of the same unit on vdd, at the row ends, opposite bit 0 and on the outermost free pair
xpd0 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd1 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd2 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd3 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd4 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd5 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd6 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd7 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpd8 vdd vdd vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* bit 0
xpc0_0 bit0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps0 ibias codeb0 bit0 vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; switch, width scaled with the bit

* bit 1
* current unit, 0.9 uA
xpc1_0 bit1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc1_1 bit1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xps1 ibias codeb1 bit1 vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; switch, width scaled with the bit

* bit 2
* current unit, 0.9 uA
xpc2_0 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc2_1 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc2_2 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc2_3 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xps2 ibias codeb2 bit2 vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; switch, width scaled with the bit

* bit 3
* current unit, 0.9 uA
xpc3_0 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_1 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_2 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_3 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_4 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_5 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_6 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc3_7 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xps3 ibias codeb3 bit3 vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; switch, width scaled with the bit

* bit 4
* current unit, 0.9 uA
xpc4_0 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_1 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_2 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_3 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_4 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_5 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_6 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_7 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_8 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_9 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_10 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_11 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_12 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_13 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_14 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xpc4_15 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xps4 ibias codeb4 bit4 vdd sg13_lv_pmos w=16u l=0.13u ng=8   ; switch, width scaled with the bit

.ends
