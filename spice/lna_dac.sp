* LNA bias current DAC

.subckt lna_dac iref code0 code1 code2 code3 code4 sense_en ibias b vdd vss

* input inverters
xip0 codeb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xin0 codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xip1 codeb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xin1 codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xip2 codeb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xin2 codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xip3 codeb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xin3 codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xip4 codeb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xin4 codeb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xipe senseb sense_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, drives switch gates only
xine senseb sense_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives switch gates only
xipf sensed senseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; drives the sink switch gate
xinf sensed senseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; drives the sink switch gate

* reference diode
* NMOS diode, because iref flows into the pin from a high-impedance source at vdd.
xnr0 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnr1 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnr2 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnr3 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnr4 iref iref refs vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnrs refs vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; sink switch copy, same current density and drop

* reference sink, 10 x iref while sense_en is high
* The sink is switched at both ends, so its channel floats and keeps its charge when the header
* drops node b. Otherwise that charge is drawn from iref and the DAC takes 2 us to recover.
xns0 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns1 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns2 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns3 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns4 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns5 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns6 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns7 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns8 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns9 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns10 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns11 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns12 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns13 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns14 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns15 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns16 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns17 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns18 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns19 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns20 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns21 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns22 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns23 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns24 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns25 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns26 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns27 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns28 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns29 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns30 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns31 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns32 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns33 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns34 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns35 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns36 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns37 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns38 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns39 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns40 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns41 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns42 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns43 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns44 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns45 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns46 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns47 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns48 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xns49 sinkd iref sinks vss sg13_lv_nmos w=2u l=20u ng=1   ; long unit, 2 uA, strong inversion for 0.2% sink matching
xnss sinks sensed vss vss sg13_lv_nmos w=20u l=0.13u ng=10    ; about 10 x the copy, full gate drive, far below 10 nA when off
xnsd b sensed sinkd vss sg13_lv_nmos w=20u l=0.13u ng=10       ; drain side switch, same size

* held copy of iref for the steps
* The step reference samples iref while sense_en is low and holds it while high, so the sink's
* gate charge, which kicks iref by up to 0.1 V when sense_en rises, never reaches the current DAC.
xthn iref senseb hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; track switch, small for low charge injection
xthp iref sensed hold vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; track switch, small for low charge injection
xch hold vss cap_cmim w=36.5u l=36.5u                         ; 2 pF hold against switch charge injection

* PMOS reference branch
xnf pref hold vss vss sg13_lv_nmos w=2u l=14.4u ng=1     ; unit at 0.72 x length, 2.8 uA, sets the step
xpr0 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; diode unit, moderate inversion for output headroom
xpr1 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; diode unit, moderate inversion for output headroom
xpr2 pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; diode unit, moderate inversion for output headroom

* base, 28.5 steps, code 0 at 0.65 x nominal
xpb0 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb1 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb2 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb3 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb4 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb5 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb6 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb7 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb8 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb9 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb10 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb11 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb12 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb13 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb14 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb15 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb16 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb17 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb18 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb19 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb20 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb21 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb22 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb23 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb24 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb25 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb26 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpb27 ibias pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xph0 half pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1        ; two units in series, half step
xph1 ibias pref half vdd sg13_lv_pmos w=2u l=2u ng=1      ; two units in series, half step

* half step while sense_en is low
* The search runs half a step low, so the held current is centred on the target.
* While sense_en is high the half step is dumped to vss rather than stopped, so its units stay
* in saturation and do not kick pref when sense_en falls.
xpi0 idle0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1       ; two units in series, half step
xpi1 idle1 pref idle0 vdd sg13_lv_pmos w=2u l=2u ng=1     ; two units in series, half step
xpis ibias sensed idle1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; small, carries half a step
xnid idle1 sensed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; dumps the half step while sense_en is high

* bit 0
xpc0_0 bit0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps0 ibias codeb0 bit0 vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; switch, width scaled with the bit

* bit 1
xpc1_0 bit1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc1_1 bit1 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps1 ibias codeb1 bit1 vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; switch, width scaled with the bit

* bit 2
xpc2_0 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc2_1 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc2_2 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc2_3 bit2 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps2 ibias codeb2 bit2 vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; switch, width scaled with the bit

* bit 3
xpc3_0 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_1 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_2 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_3 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_4 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_5 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_6 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc3_7 bit3 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps3 ibias codeb3 bit3 vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; switch, width scaled with the bit

* bit 4
xpc4_0 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_1 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_2 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_3 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_4 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_5 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_6 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_7 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_8 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_9 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_10 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_11 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_12 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_13 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_14 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xpc4_15 bit4 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1   ; current unit, 0.9 uA
xps4 ibias codeb4 bit4 vdd sg13_lv_pmos w=16u l=0.13u ng=8   ; switch, width scaled with the bit

* estimated wire loads
xwpref pref vss cparasitic c=30f
xwiref iref vss cparasitic c=25f
xwsinkd sinkd vss cparasitic c=25f
xwsinks sinks vss cparasitic c=20f
xwibias ibias vss cparasitic c=25f

.ends
