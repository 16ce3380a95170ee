Design notes
============

Each design failure met while building Emmol is kept here with its cause and its fix. Figures name the
bench, the corner and the netlist that showed them. Up to the section on the matched array every figure is
from the schematic. From there on, the five drawn cells run from their extracted layouts (capacitance only)
and the DAC, comparator and output match from their schematics, and from the section on the last drawn
cells on, every cell runs from its extracted layout.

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

Matched array on the schematic
------------------------------

M1's, MR's and MB's units moved from the core, the replica and the bias mirror into one cell, so that they
can share a centroid. The rf bench at tt on the schematic gave the same figures before and after the move
(NF 2.6507 dB, S21 11.568 dB, S11 -14.06 dB, code 17).

Replica source resistor
-----------------------

The replica's source resistor stands in for the DC resistance of Ls, which the lumped inductor model holds
at 0.747 ohm at every corner. An rsil resistor of that value moves from 0.595 ohm at ff_cold to 0.941 ohm
at ss_hot, because of its 3100 ppm/K coefficient. That alone put M1 0.25% above or below the replica at the
hot and cold corners (replica bench, schematic: -0.55% at ff_cold). With an ideal 0.747 ohm in its place the
spread shrank to +0.20 and -0.30%, which showed the cause. The resistor is now ten rppd units of 26.8 um by
0.5 um in parallel (170 ppm/K, 0.706 to 0.786 ohm across tt, ss_hot and ff_cold). The replica bench gives
-0.10, +0.25, -0.14 and -0.37% at tt, ss_hot, ss_cold and ff_cold with the drawn cells extracted. Note that a
real spiral's resistance rises with temperature like any metal, so on silicon the rsil would have tracked
Ls better. The choice follows the inductor model that the specification fixes. Ten units in one column
could not be wired below 50 mohm, so they stand in two columns of five with interdigitated Metal2 fingers
(41.5 mohm of wiring in series, printed by the layout script).

Bias loop operating point with the sense path on
------------------------------------------------

The first bias bench gave a DC loop gain of -7 dB with the sense path on at tt. The DAC's step reference is
held on a 2 pF capacitor while sense_en is high, and an operating point has no memory of the sampled value,
so the hold node drifted to its leakage balance (0.18 V against 0.53 V) and the bias current collapsed. The
bench now feeds the hold node through 1 Mohm from a source set to the voltage found with the sense path off.
A 1 Gohm feed was too weak against about 45 pA of leakage. The hold node lies outside the mirror's loop, so
the feed does not touch the loop gain.

Matched array wiring
--------------------

The first drawing of the input array ran M1's and MR's source rails on 3 um Metal4 over their Metal3 gate
rails, with 6 um Metal4 and Metal5 trunks. Extraction gave 270 fF of wiring on g, 450 fF on s and 330 fF on
x, where the schematic had estimated 25 to 55 fF. With that array the rf bench at tt read S11 -8.6 dB, S21
9.5 dB and NF 3.14 dB (all five cells extracted, Lg 22.2 nH, Cex code 4). The array was redrawn with one
narrow track per net in each row, no metal of one net above or below another net's track, and TopMetal1
source trunks. The wiring fell to 118 fF on g, 180 fF on s and 162 fF on x. Most of what remains is inside
the PCell: one unit extracted alone carries about 2 fF between its source and drain stripes and 2 fF on its
gate bar, 66 to 106 fF over 32 units. The first redraw failed Metal3 minimum area (M3.d) at 64 small pads in
the drain via stacks, which now get 0.8 um by 0.3 um pads.

Retune after extraction
-----------------------

Even with the rewired array, the extra capacitance on g moved the input resonance down. At tt the rf bench
read S11 -10.4 dB at 928 MHz, S21 10.4 dB and NF 2.91 dB. A sweep of the S-parameter and noise decks of that
run over Lg, the Cex code, Ls and the drain shunt capacitor chose Lg of 20 nH (from 22.2 nH) and Cex code 2
(from 4). Ls stays at 1.3 nH, so the replica's resistor still matches it, and the drain shunt capacitor
stays, because smaller values lost S21 faster than they gained match. The rf bench then gives NF 2.78 dB,
S21 10.86 dB and S11 -13.10 dB at tt and 3.35 dB, 9.29 dB and -13.57 dB at ss_hot.

Layout checks
-------------

- The bias mirror's rsil, 1.456 um wide, was off the kit's 5 nm grid and failed DRC. It is drawn 1.455 um
  wide, which LVS takes as equal.
- The 21 um wide header of the resistor pair lay more than 20 um from its single NWell tie (LU.a). A second
  ntap1 on its other side fixed it.
- In the resistor pair, 0.3 um rails moved R_b/R_a by -0.13 to -0.2%, which capacitance-only extraction
  cannot show. The rails are now 1.5 um wide with the header feeding the row's centre, and the layout script
  computes the wiring's share of the ratio (+0.028%) and fails beyond 0.05%.
- MB's source path through one via was 9 ohm against its 12 ohm source resistor, so MB's source and vss are
  labelled on the resistor's own terminals.
- In the core, 0.8 um drain and source straps gave 64 fF between d and x. Straps of 0.5 um brought it to
  about 50 fF. The rest is the coupling between a unit's own fingers.
- KLayout exits 0 when a script raises SystemExit with a message, so a failed centroid or source-path check
  printed its message and passed. The layout scripts now print the message and raise SystemExit(1).
- The array's dummies have two fingers rather than ten. Magic extracts one device per finger, and 38 full
  dummies would have added 380 devices to every whole-circuit run. The end dummies keep the unit's finger
  pitch, and the dummy rows keep the unit's 5.4 um by 2 um island.

Bench drive of the drawn core
-----------------------------

The core's own bench first held x at 0.5 V with a voltage source, which drove 7.5 to 31 mA through M2. A
600 uA current source into x now sets the cascode's current, as M1 does in the circuit.

Noise source temperature
------------------------

The rf and noisefit benches held their 50 ohm source at 290 K with an instance temperature (temp=16.85).
ngspice 45 takes that value in .noise as an offset from TNOM, so the source was at 317 K at every corner
(a 50 ohm source into a noiseless load read 0.39 dB instead of 0 dB). Every NF figure up to that point read
high by about 0.09 in noise factor, which is on the safe side of the nf row. The source resistor now carries
dtemp, the offset from the corner's own temperature to 290 K (source_resistor in emmol/lna_bench.py), and
a test reads 0 dB for that source at -20, 27 and 85 C. The figures in the README and the datasheet are from
runs made after the change.

Core model noise
----------------

The first core model put its input-referred noise in series with the gate. On the schematic at tt the model
bench read NF 3.93 dB against 2.65 dB for the transistors. A source in series with the gate sees the input
network's voltage gain, as the 50 ohm source does, whereas M1's channel noise lies at the drain, where the
feedback through Ls roughly halves it at match. The model now injects gm1 en at the drain, with the same
en, and reads 2.59 dB in the same run.

Core block run
--------------

The block run of the core first swept the gate at a relative tolerance of 1e-7, to keep Newton's stop
below the cubic term. On the extracted core that tolerance failed the operating point of the sweep, which
fell through gmin and source stepping into a transient operating point and ran for minutes. At 1e-6 the
sweep takes a few seconds and gives the same fit to four digits as 1e-4 and 1e-5 (gm3 0.5089 A/V^3 at tt).
The known core in the fit's tests first wrote its cubic term as (v - 0.5)^3, which ngspice evaluates as
abs(v - 0.5)^3, and the fit found +0.0196 A/V^3 for +0.8. The test core now multiplies the terms out.

CI time with every finger extracted
-----------------------------------

With the model, logic and flow benches and the Lg fault added, one ``signoff run signoff/emmol.toml`` on
8 cores took 2321 s: 1821 s for the rows and 496 s for the faults. Magic extracts one device for every
finger, 736 in the input array, 300 in the replica and 176 in the core, and each trim run took about 230 s
(one, at ss_hot, 1075 s). The input array, the core and the replica are now simulated from
build/netlists/CELL.spice (``extracted`` in signoff/emmol.toml), which scripts/wired_netlist.py writes from
the schematic's unit devices and every capacitor of the cell's Magic extraction that joins two of the
schematic's nets. The array and the core keep all their extracted capacitance and the replica 94%, whose
rest lies inside its source resistor chain. One rf run at tt fell from 276 s to 73 s. The resistor pair and
the bias mirror, 45 and 36 devices, stay on Magic's netlist, and every drawn cell keeps its own
configuration on Magic's extraction.

The two netlists do not read the same. At tt the core's block run of the model bench gives Ct = 1.58 pF
against 1.66 pF, and 262 fF against 281 fF at the drain. The diffusion areas and perimeters of a ten-finger
unit and of its ten extracted fingers add up to the same values, so the difference lies in what the
transistor model adds once for each device. The rf bench at tt gives NF 2.48 dB, S21 11.36 dB and S11
-12.32 dB on the new netlists, against 2.57, 10.86 and -13.09 dB on Magic's. The figures in the README and
the datasheet are from the new netlists, and the run on Magic's is kept below.

=========================  ======  ======  =======  =======
rf bench, Magic's netlist  tt      ss_hot  ss_cold  ff_cold
=========================  ======  ======  =======  =======
nf_db                      2.57    3.16    2.18     2.13
s21_db                     10.86   9.29    11.31    11.47
s11_db                     -13.09  -13.57  -12.63   -12.10
=========================  ======  ======  =======  =======

Input match in both gate-capacitance views
------------------------------------------

The kit's MOS models carry a pre-layout gate allowance (pre_layout=1, 9 nm more overlap length and 20 nm
more charge length), which their post-layout setting removes, leaving the gate's coupling to contacts and
straps to the extraction. The project's netlists had kept the allowance. With the drawn cells' MOS at
pre_layout=0, as Magic writes them, the rf bench at tt read S11 -8.55 dB, S21 12.47 dB and NF 2.32 dB,
against -12.32, 11.36 and 2.48 dB with the allowance. At ff_cold S11 fell to -7.30 dB and at ss_hot to
-9.95 dB. The match had been tuned on one end of the span.

A sweep of the S-parameter and noise decks of those runs over Lg, Ls and the Cex code, from the same settled
state, showed two causes. The input was capacitive in both views, by about 26 ohm at 902 MHz without the
allowance and 6 ohm with it. Re(Zin) was only about 32 ohm in both, so even a centred input could not
reach -14 dB. A longer Lg alone (24 nH, code 2) centred the reactance but left S11 near -14 dB at tt and
-10 dB at the corners. Re(Zin) grows with Ls by about 8 ohm per nH (gm Ls / Ct), so Ls went from 1.3 to
2.6 nH, which gives about 44 ohm, and Lg from 20 to 22 nH, which centres the input between the two views.
The Cex code stays at 2, now written once in spice/cex_code.sp. The bank was not redrawn.

The doubled Ls also doubles its DC resistance (1.495 ohm), which the replica's source resistor must follow.
The replica now has five rppd units in parallel where it had ten (see the next section).

The rf bench gives, with the drawn cells in the project's netlists (``signoff run``):

=======================  ======  ======  =======  =======
rf bench                 tt      ss_hot  ss_cold  ff_cold
=======================  ======  ======  =======  =======
nf_db, post-layout       2.35    2.82    1.99     1.97
nf_db, allowance         2.57    3.13    2.21     2.12
s21_db, post-layout      11.66   10.76   12.41    11.81
s21_db, allowance        10.42   9.21    10.90    10.94
s11_db, post-layout      -16.23  -20.18  -22.80   -13.30
s11_db, allowance        -15.18  -14.09  -13.31   -17.08
=======================  ======  ======  =======  =======

On Magic's own netlist (every finger a device, at pre_layout=0, rf bench at tt with no ``extracted`` key in a
copy of the configuration, before the DAC and the comparator were drawn) the same design read NF 2.69 dB,
S21 9.91 dB and S11 -13.08 dB. Magic gives every finger the outer fringe that the kit divides among a unit's
fingers, so that netlist carries more gate and drain capacitance than either view. The datasheet (What is
not covered) has the run with every cell drawn.

S21 at ss_hot is 9.21 dB with the allowance, below the 9.5 dB that the plan keeps as design margin, and NF
at ss_hot is 3.13 dB against 3.2 dB. Both are still inside the limits. The larger Ls also moved Zopt to
89.5 + j18.0 ohm at tt (noisefit bench, post-layout), so NF at 50 ohm is 0.26 dB above NFmin where it was
0.14 dB.

Replica source resistor for Ls at 2.6 nH
----------------------------------------

Five rppd units of 27.6 um by 0.5 um, with 89 mohm of drawn wiring, first matched Ls's 1.495 ohm at tt.
The replica bench then read -0.19% at tt, +0.21% at ss_hot, -0.15% at ss_cold and -0.52% at ff_cold, and
-0.66% at the ss_hot_bcs crossing. Most of this spread is not in the resistor. The replica cascode has
only 0.11 to 0.16 V across it at the hot corners, so the sheet corner of R_a moves node a by about 28 mV
and MR's drain follows about a tenth of that. M1 against the replica moves by about 0.11% per millivolt
between the drains. With an ideal 1.495 ohm resistor in the replica the figures were -0.12% at tt, +0.17%
at ss_hot and -0.44% at ss_hot_bcs. Every on-chip resistor falls at bcs, so no resistor in the replica can
cancel the drain term, and the resistor can only centre the spread.

Narrower units (25.0 um, 1.60 ohm with 94 mohm of wiring) centre it. The replica bench gives +0.03, +0.42,
+0.12 and -0.28% at tt, ss_hot, ss_cold and ff_cold, and at the crossings -0.47% at ss_hot_bcs, +0.49% at
ff_cold_wcs and +0.06% at ff_hot_low. Longer resistor units (0.575 and 0.59 um) balanced the corners no
better, and longer replica cascodes (0.35 and 0.5 um) no longer tracked M2 over temperature and spread by
up to 1.8%. The row now holds at every corner and crossing, but with only about 0.02% to spare at the two
crossings. A lasting fix needs more voltage across the replica cascode, for example a lower R_a with a
matching change of the reference current, and is not made here.

Settling of the search's first decision
---------------------------------------

The reference sink's turn-on charge kicks iref when sense_en rises (0.533 to 0.328 V at tt), and the kick
decays with about 0.3 us. With one settle cycle the first decision came 1.5 us after sense_en, and the
residue bench read 0.445 step at tt. The logic now waits three cycles after sense_en before the first trial
(SETTLE_CYCLES in rtl/sar_cal.sv), so the first decision comes 3.5 us after sense_en. The largest residue is
0.046 step at ff_cold, and done moves from 9.5 to 11.5 us after en. Two cycles would have met the row at
10 uA of reference current, but a 5 uA reference would leave about 1.5 steps at 1.5 us.

At ff_cold the residue drifts from +0.027 step at the first decision to -0.046 at the fifth. It grows with
the time since sense_en rather than with the size of the code change, so something settles slowly against
the value read 5 us after sense_en. It is inside the row, and its cause has not been isolated.

On the earlier input match (Ls at 1.3 nH), the later first decision moved the trimmed code at tt from 16 to
17 (593.7 to 606.9 uA). Both inputs that decided it lay within the comparator's trip error of the balance,
so that decision can go either way. In the present design ``make clock-rates`` gives code 17 (599.8 uA) at tt with a
2 MHz, 1 MHz and 0.5 MHz clock.

Search residue at the fast, hot, low-supply crossing
-----------------------------------------------------

The three settle cycles above were the first attempt on the residue at the ff, 85 C, 1.14 V, bcs
crossing. They left 0.1145 step at its first decision, and 0.1004 step once every cell was drawn (residue
bench at ff_hot_low, outside CI, limit 0.1).

The second attempt looked for the slow drift first. A run at code 16 with the sense path on (whole
circuit, drawn cells extracted) showed the DAC's hold node falling by 0.163 mV/us at ff_hot_low and by
0.028 mV/us at tt, with v(b) - v(a) following at 0.195 mV/us, about 0.036 step/us. The track switches
carry about 10 aA there. An operating point of the step unit alone (2 um by 14.4 um, gate at the held
0.518 V, schematic) draws 0.344 nA of gate current at ff_hot_low and 58 pA at tt, which is the whole
drift on 2 pF. The hold capacitor is now two 2 pF units side by side (4 pF, cell area unchanged at
37595 um2), which halves the drift and the switches' charge step. With it the residue at ff_hot_low read
0.0751 step (first decision, against 0.1004), 0.0369 at ff_cold, 0.0354 at ss_hot_bcs and 0.0308 at
ff_cold_wcs.

The whole signoff run then failed search_settling at ss_cold with 0.531 step and read 0.101 at ss_hot. Every
decision at ss_cold sat about 3 mV (half a step) from its settled value, so this was an offset, not a drift.
The 0.5 um track switches, weakly on at the slow corners, no longer charged 4 pF to iref before sense_en
rose: at ss_cold the hold node was still 1.6 mV below iref 1.9 us after the supplies were up, and the search
and the settled runs raise sense_en at different times after start-up. The track switches are now 2 um wide,
which puts the hold node within 1 uV of iref at that time. Their channel charge is still complementary and
lands on twice the capacitance. The residue bench (drawn cells extracted) then reads 0.0224, 0.0186, 0.0129 and 0.0457 step at tt,
ss_hot, ss_cold and ff_cold, and 0.0701, 0.0139 and 0.0384 step at the ff_hot_low, ss_hot_bcs and
ff_cold_wcs crossings (outside CI), and the trim at ss_cold ends at code 18 (596.4 uA). A third attempt was not needed.
What remains at the first decision at ff_hot_low is mostly the tail of the reference sink's kick.

Benches that guarded against a hang with a clock
------------------------------------------------

The logic bench stopped the Icarus run after 120 s, and the flow bench killed the flow after 20 minutes.
Both limits depended on the machine's load. The testbench now stops itself after 4000 clock cycles (a full
run takes 2892) and prints a line that the bench counts as a failure, and the flow runs to its end, bounded
by the flow bench's ``minutes`` in signoff/emmol.toml.

The last drawn cells
--------------------

The DAC, the comparator, the output match's two capacitors and the input DC block were drawn last, so that
every cell of the whole-circuit runs now comes from an extracted layout and ind_q10 is given to signoff as a
model. The match inductor moved from the output match's subcircuit to the top, beside Lg, Ls and Ld, because
a drawn cell keeps no lumped inductor. The input DC block is its own cell, lna_dc_block.

Before every bench was wired to the new cells, one trim and one rf run at tt were timed with the DAC drawn
(``signoff sim``, one run each, while other runs shared the machine). The trim run with the schematic DAC
was not timed alone. Magic's netlist of the DAC has 209 devices
against the schematic's 180, because it writes one device for every finger of the sink switches and the
bit switches. The comparator has 73 against 68, and the two capacitor cells have their schematic's devices.

===========================================  =======  =====  ======
DAC netlist                                  devices  trim   rf
===========================================  =======  =====  ======
schematic (before drawing)                   149      --     50 s
Magic's                                      209      50 s   fails
project's (schematic units, Magic's wiring)  180      49 s   55 s
===========================================  =======  =====  ======

The time does not choose here. The rf, model, replica and noisefit benches read the replica's current as the
vdd_cal current less the reference sink's, at the sink's drain switch by instance name, and Magic renumbers
that switch. The DAC therefore runs from the project's netlist (build/netlists/lna_dac.spice), as the input
array, the core and the replica do, and the dac_sink_40 fault rebuilds it. The comparator, the output match
and the DC block run from Magic's netlist. A whole ``signoff run signoff/emmol.toml`` took 9.6 minutes on
8 cores (454 s for the rows, 121 s for the faults).

DAC hold node
-------------

With the DAC first drawn, the trim at tt ended at code 16 and 586.9 uA where the schematic gives code 17 and
599.8 uA (trim and rf benches). The core current with the sense path on at code 17 was 604.3 uA against
593.0 uA on the schematic. The hold node, which keeps the DAC's step reference while sense_en is high, rose
by 3.2 mV when sense_en rose, where the schematic's node falls by 0.13 mV. Its Metal3 rails and Metal4 trunk
ran in the middle of the rail order, beside b, sensed and ibias, with 5.1, 3.8 and 2.7 fF of coupling, and its
drops ran beside the track switches' gate drops. That coupling undid the cancellation of the two track
switches' gate charge. The hold rails now run at the end of each row between vdd and vss rails, its trunk at
the outer edge beside vss, and the sense rails at the top of each row. Each of those couplings is now under
0.35 fF, the hold node moves by -0.18 mV, and the trim ends at code 17 with 599.8 uA.

DAC layout checks
-----------------

- The reference sink's source switch carries 100 uA, and the first drawing took it through single vias and
  0.3 um rails, about 1.5 to 3.6 mV of source drop that the capacitance-only extraction cannot show. At about
  0.65% of sink ratio per millivolt that is 1 to 2.5% of trimmed current. The diode's and the sink's source
  switches now share one source plate, with their drains on via plates of 4 and 40 cuts a level, so both drop
  alike at their 1 to 10 currents. The layout script adds up squares and vias, prints the offset between the
  diode's and the sink's sources (+16 uV) and fails beyond 50 uV.
- The TopMetal1 strap to the hold capacitor, 1 um wide, failed TM1.a and TV1.d. It is 2 um wide.
- A redraw left the hold capacitor's top plate open in LVS, because the strap no longer reached it. The
  capacitor is now placed from the row's lowest rail.

DAC reference sink against its diode
------------------------------------

The DAC's own bench holds b at 0.85 V and prints the sink's current over the diode's. On the drawn cell it
reads 10.070, 9.969 and 10.187 at tt, ss_hot and ff_cold, with the sink's drain 89, -37 and 213 mV from the
diode's. The sink's drain switch has its gate at vdd, so it acts as a cascode and holds the sink's drain near
vdd less its own gate voltage, while the diode's drain sits at its gate voltage, and the long unit's current
moves by about 8% per volt of drain voltage. With the drain switch shorted and b held at the diode's voltage
the ratio is 9.995, 9.997 and 9.991. The error moves the trimmed current one for one, and it is most of the
+1.55% that the trim bench reads at ff_cold (609.3 uA). The core_current row holds with room, but the plan's
systematic trim budget of 0.5% does not hold at ff_cold. A fix needs the diode's drain at the sink's, for
example a cascode bias for both from a diode-connected copy of the drain switch, and is not made here. The
cell's own row holds the random part instead (sink_ratio_mismatch, sigma over mean of 20 samples at tt,
0.14% against 0.5%), and the systematic part is listed in signoff/pending.

Comparator layout
-----------------

- The two rows of the input pair face each other across their drain tracks, and both first took their drain
  from the same stripe, so node_l and node_r shorted in every column. The second row now takes its drain from
  its outer stripe.
- With the pair cross-coupled about one centroid, the drawn comparator still showed +1.49 mV of offset at
  tt against -0.19 mV on the schematic (comparator_offset bench). The single-net tracks beside the node
  tracks (tail and strobe) covered node_l's half but only part of node_r's, which gave node_l 1.8 fF more to
  the tail and 0.7 fF more to the strobe. Every such track now runs evenly about the axis, node_l and node_r
  carry 23.70 and 23.59 fF, and the offset is back to -0.19 mV.
- The PMOS rows of the strobe gate and of the set-reset latch are wider than 20 um and had a well tie at one
  end (LU.a). Each now has a tie at both ends.

Output match and DC block
-------------------------

One cap_cmim of 81.6 um by 81.6 um (6659 um2) failed MIM.g, which allows at most 5625 um2 in one device. Each
10 pF block is now two repeated units of 57.68 um (9.9994 pF). The series blocks have their top plates on
the inner nodes (m, g1) and their Metal5 plates, with about 60 fF to the substrate, on the 50 ohm ports,
where that capacitance adds to the pad's own instead of sitting inside the match. The rf bench at tt, with
the two capacitor cells drawn and the DAC and comparator still schematic, gave S11 -15.77 dB against
-16.26 dB with the undrawn blocks, and the same NF and S21 to 0.01 dB.

The allowance view changes the MOS of every drawn cell, and a cell of capacitors alone has none, so the rf
bench stopped with 'no MOS found'. emmol/views.py now leaves out a drawn cell whose schematic holds no MOS.

Mismatch on the drawn cells
---------------------------

The mismatch rows now run on drawn cells. The figures below are from fixed-seed samples at tt, each with
its netlist. Magic's netlist writes each finger of a multi-finger device as its own device and the project's
netlists keep the schematic's devices, so the two columns draw different random numbers for the same seed.
They are two samples of one spread, not a device-by-device comparison.

==============================================================  ===============  ===============
row, bench                                                      schematic        extracted
==============================================================  ===============  ===============
core_current_mismatch, trim (20 samples), uA                    577.8 to 622.4   584.8 to 634.3
sink_ratio_mismatch, dac (20 samples), sigma over mean          0.19%            0.14%
comparator_offset_sigma, comparator_offset (20 samples), mV     0.80             1.28
comparator_offset_sigma, comparator_offset (100 samples), mV    0.95             1.02
==============================================================  ===============  ===============

The schematic column of the trim row is ``signoff sim signoff/emmol.toml trim --schematic`` (every cell from
its schematic), and the extracted column is ``signoff run signoff/emmol.toml``. The other rows are the cells'
own configurations, run with and without ``--schematic``.

The comparator's 20 samples first suggested that the drawn comparator spreads 1.6 times as far as its
schematic. Over 100 samples (``signoff sim signoff/lna_comparator.toml comparator_offset --samples 100``, with
and without ``--schematic``, outside CI) the two read 0.95 and 1.02 mV, so most of that gap was the spread of
a 20-sample estimate.

Core model with the whole admittance
------------------------------------

The first model put every admittance of the core between gate and source and kept gm real. Its S21 read
0.47 dB from the transistors' at tt and 1.02 dB at ff_cold, and its worst S11 -12.5 dB against -15.8 dB
(model bench, drawn cells extracted). The block run now drives the gate, the source and the drain in turn
and reads all three currents, and the model takes its elements from the whole matrix (Core model document).

A model with only the gate's and the source's capacitance to ground, a drain-gate capacitance and a lag on
gm still missed. With one channel current leaving the source and entering the drain, taking gm from the
drain current left S11 0.069 to 0.074 from the transistors', and taking it from the source current left
S21 up to 0.18 dB off. Under gate drive the drain current lags the source current by about 15 degrees and is
2 to 3% smaller, because the cascode node's capacitance takes part of it to ground. The model now holds a
cascode node with the gate's and the source's coupling into it and a second lag to the drain, and a
source-voltage term (gmb). Its S21 agrees within 0.005 dB and its S11 at 915 MHz within 0.0037 at every
corner, which is the floor of the runs themselves: a test-only core that takes the measured matrix entry by
entry gives the same figures.

Taking Cgb from the gate's column sum, Im(Y11 + Y21 + Y31)/w, gave about -317 fF at tt. That sum is
dominated by the channel current that the cascode node loses to ground, not by the gate's capacitance, so
the fit takes Cgb from the gate's row sum less the gate's coupling into the cascode node.

ngspice's echo prints six digits whatever numdgt is set to. On the known-answer core with its values
swapped, that moved the fitted gsb by 0.25% through the cascode lag. The block run now prints the matrix
with print and numdgt set to 10.

The fitted source conductance to ground (gsb) is about -80 uS at every corner. It is an effective value:
the model holds its cascode node at AC ground, where the transistors' cascode node moves, and the fit folds
that into gsb. The model sets no DC current through it, and its noise and two-tone runs are stable.

The 868 MHz band
----------------

The plan's starting values (Lg + Ls grown by (915/866.5)^2, Ld and the match inductor by about the same
ratio, Cex code 2) met every limit of the band at once. The rf_868 bench then set the values for the
margins. Cex code 1 gives about 0.1 dB more S21 and 0.03 dB less NF than code 2 at the same centring, and
keeps one bank step below it. Code 1 has 20 fF less Ct, which Lg at 25.0 nH instead of 24.8 nH takes up: the
worst S11 over the corners and both views is -13.81 dB at 25.0 nH, -13.55 dB at 24.8 nH and -13.40 dB at
25.2 nH. Ld at 40 nH instead of the scaled 42.4 nH puts the drain tank's peak near 925 MHz at tt, so that at
ss_hot in the allowance view it still peaks near the band, and the worst S21 rises from 9.74 to 9.95 dB.
The match inductor keeps its scaled 37.9 nH, where the worst S21 is flat from 36 nH and S21 at tt stays
above 12 dB.

S11 over the corners and views cannot be centred below about -13.8 dB. Lg and the Cex code only move the
input along the span between ss_cold in the allowance view and ff_cold in the post-layout view, and the
915 MHz band has the same spread (-12.95 and -13.75 dB at its ends).

ind_q10 sets its series resistance from fq, so the 868 MHz board's Ls has 0.079 ohm less DC resistance than
the 915 MHz board's, which a real inductor would not have. The band's core current reads about 0.12% above
the 915 MHz band's and its replica error 0.12 to 0.14 points higher. This is an artefact of the lumped
inductor and is small against the rows.

S21 with the allowance at ss_hot
--------------------------------

S21 in the allowance view at ss_hot is 9.19 dB at 915 MHz, under the plan's design margin of 9.5 dB (the row
itself is 8 dB and is met). The 915 MHz board was tried with the full rf bench, trim included, at every
corner through a temporary top. A grid of Ld from 31 to 38 nH by the match inductor from 30 to 38 nH (Lg
22 nH, Ls 2.6 nH, code 2) peaks at 9.39 dB (Ld 32.5 nH, match inductor 36.5 nH), and costs 0.44 dB of S21 at
tt. Reaching 9.5 dB took either Ls at 2.3 nH (9.52 dB), which moves the replica's error about 0.27 points
toward its 0.5% limit at ss_hot and leaves S11 at tt 0.09 dB inside its -14 dB margin, or Cex code 0
(9.51 dB), which puts Cex below the core's own row and leaves no bank step below. The output network only
re-centres the drain tank. What sets this corner is the input stage's gm over Ct at 85 C with the allowance's
capacitance, against Q-10 inductors and the fixed on-die shunt capacitor. The 915 MHz board is therefore
kept, and the margin stays 0.31 dB short. The 868 MHz band reaches 9.95 dB there, because of its lower
frequency.

Large-input run time
--------------------

Each level of ``make compression`` is a transient of 400 periods at 915 MHz with the whole circuit at a
fixed maximum step of a two-hundredth of the period, and took 8 to 10 minutes, so a corner of eleven levels
took about 100 minutes. Run at two corners at a time, the third corner would have started only after the
first two had finished. The make target now runs the three corners at once (one core each).
