Design notes
============

Each design failure met while building Emmol is kept here with its cause and its fix. Figures name the
bench and corner that showed them. Every netlist so far is the schematic.

RF core sizing
--------------

The first sizing used a cascode of half M1's width at 0.25 um with a low-pass match of a 15 nH series
inductor and a 5 pF DC block. S21 was 3.6 dB at tt (a sizing deck with M1 as one device). The drain tank
was far from resonance, and the match lifted 50 ohm to only a few hundred ohm while the inductor's Q of 10
lost a third of the power. A coordinate search over Lg, Cex, the drain capacitor and the match inductor
moved the tank to resonance and raised the drain load near 1 kohm.

Left free, the same search drove Ls towards zero, because M1 alone shows about 19 ohm of real input
impedance at 915 MHz (gate resistance and Cgd feedback through the cascode node). The input match then
rested on M1's parasitics alone. Ls is held near 1.3 nH so that gm Ls / Ct sets part of Re(Zin).

Noise match
-----------

With Cex at 0.22 pF the noisefit bench at tt gave Zopt = 137 + j34 ohm, an NFmin of 2.0 dB and a gap of
0.6 dB to the NF at 50 ohm, so the core was not at its PCSNIM point. A sweep of Cex with Lg and Ls
rematched at each step moved Re(Zopt) to 104, 82, 76 and 58 ohm at 0.4, 0.62, 0.7 and 1.0 pF. The NF at
50 ohm was lowest between 0.55 and 0.7 pF, while S21 fell by about 0.6 dB for each 0.1 pF. Cex is now
0.65 pF at bank code 4. The noisefit bench at tt gives a gap of 0.15 dB with Zopt = 80.5 + j7.9 ohm. Pulling
Re(Zopt) to 50 ohm would need about 1 pF more and would cost 1.5 dB of S21 and 0.1 dB of NF.

Output tank against the capacitor corners
-----------------------------------------

After the blocks were joined, S21 at ss_hot was 9.2 dB (rf bench), below the 9.5 dB that the plan keeps for
extraction. The tank peaked at 875 MHz at tt and at 840 MHz at ss_hot, where cap_cmim is 10% high. The sizing
deck had used ideal capacitors, so it missed both the capacitor corners and the wire loads. Ld went from 40
to 38 nH, the match inductor from 35.9 to 34 nH, the shunt capacitor from 1.41 to 1.35 pF and Lg from 22.7
to 22.2 nH, which centres the peak near 950 MHz at tt. S21 at ss_hot rose to 10.3 dB and at tt to 11.6 dB (rf bench).

Replica against M1
------------------

With the replica cascode a plain copy of M2, the replica bench at tt showed M1 2.1% above the replica with
MR's drain 20 mV below M1's (+1.6% at ff_cold to +2.7% at ss_hot). R_a takes 0.3 V from the replica
drain, so the replica cascode has only about 0.1 V across it and sits at the edge of saturation. A longer
cascode did not help. The replica cascode is now 29 units against M2's 16, and its lower VGS raises MR's
drain back to M1's. The replica bench gives -0.10% at tt, +0.46% at ss_hot, -0.34% at ss_cold and -0.55%
at ff_cold, with the drains within 3.2 mV. The ff_cold figure is still outside the plan's 0.5% and stands
in signoff/pending.

Settling after the sense path turns off
---------------------------------------

The first trim run at tt read 538 uA one microsecond after done, against 610 uA settled. When sense_en
fell, the sink array's channel charge was drawn from the iref node, which disturbed the DAC reference for
about 3 us. The sink is now switched at both ends, so its channel floats, the DAC's reference gate is held on
a capacitor while sense_en is high, and the half-step unit is steered to ground rather than switched off.
The loop sinks of the bias mirror were doubled and Rfeed went from 8 to 6.5 kohm. The core current now
settles within 0.2% in 0.4 to 0.6 us after sense_en falls at every corner. The logic also holds done back
one clock cycle after the sense path turns off.

Because the DAC holds its reference while sense_en is high, sense_en must be low while the supplies come up.
The logic keeps it low in reset, and the command benches raise it only after start-up.

Comparator
----------

Kickback into the unequal source resistances of the two inputs (500 ohm and 3 kohm) gave a trip error of
+1.74% at tt (comparator bench). Each input now sees the other side's resistance in series, built from the
same rppd unit, so both filter nodes have 3.5 kohm and 1 pF. Feeding the latch nodes straight into the SR
latch made the comparator favour its last decision by about a millivolt; two inverter stages now load both
latch nodes alike. The trip error is -0.14% at tt and -0.11% at ss_cold, with estimated wire loads on the latch nodes.

Operating points
----------------

The trim search first took its decisions from operating points. With the comparator in the circuit the
operating point did not converge at tt, and without it the bias loop could rest at a false solution. Each
trial is now a transient from zero supply that ramps in 1 us and settles for 5 us, and the S-parameter and
noise runs start from node sets taken from the end of that transient. A run whose operating point moves the
core current by more than 0.5% from the settled state fails. Starting the transient with all nodes at zero
and the supplies already up (uic) failed at the first time point at ff_cold, so the supplies are ramped.

Bias mirror start-up
--------------------

Without a start-up path the bias loop rested with its bias node at zero at ss_cold, because the level-shift
sink is then off. A weak long-L sink on the shift node starts it at every corner from a supply ramp.

Time step of the tone
---------------------

The whole bench first carried an unconnected pulse source whose edges were meant to force steps of about
30 ps while the tone runs. It added no time points: ngspice already holds the step near 19 ps, a fiftieth
of the sine's period, from the tone's start, and keeps coarse steps before it. The pulse was removed, and
the bench prints the mean step during the tone (tone_step_ps). A second sine into its own RC, apart from the
circuit, does shorten the step, and at 9.5 ps the gain at tt reads 0.09 dB higher (make tone-steps).
