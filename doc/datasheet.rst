Emmol 915 MHz low-noise amplifier
=================================

Emmol is a low-noise amplifier for the 915 MHz receive path of an IEEE 802.15.4 sub-GHz radio, on IHP
SG13G2 with sg13_lv MOS at 1.2 V. It draws 600 uA in its RF core and about 0.8 mW in all. The RF path is an
inductively degenerated cascode whose input device carries an extra gate-source capacitor Cex, so that the
noise match and the 50 ohm input match hold together at that one current (power-constrained simultaneous
noise and input matching, PCSNIM). At start-up a 5-bit successive-approximation loop sets the core current
to 60 times the reference current at every corner, and then turns its sense path off. The same die serves
the 863 to 870 MHz band of IEEE 802.15.4 on a second board network with its own Cex code (Bands).

Key figures at the typical corner (rf and trim benches, drawn cells extracted, post-layout view):

======================================  ===========  ==============
figure                                  value        limit
======================================  ===========  ==============
noise figure at 915 MHz                 2.36 dB      at most 4.0 dB
gain S21 at 915 MHz                     11.66 dB     at least 8 dB
input return loss S11, 902 to 928 MHz   -15.77 dB    at most -10 dB
core current after trim                 599.8 uA     552 to 648 uA
total supply power after done           0.786 mW     at most 1.6 mW
done after enable                       11.50 us     at most 20 us
======================================  ===========  ==============

Block diagram
-------------

::

     rfin --Cblk--Lg--+------------------------- M1 gate      vdd_rf
                      |                                         |
                   Rfeed (rppd)                                Ld
                      |                                         |
     iref --> [ DAC 5 bit ] --> bias --+-- MB (cascoded)        +--[ L-match, Cblk ]-- rfout
                  ^   |                 |                       |
       code[4:0]  |   | 10 x iref       +-- MR (copy of M1)     M2 (cascode, gate at vdd_rf)
                  |   v                 |     |                 |
          [ SAR logic ]  rppd pair <----+-----+  vdd_cal        M1 ==Cex bank== source
           clk en cmp    R_a  R_b=6R_a                          |
            done   ^      |    |                               Ls
                   +--[ StrongARM comparator ]                  |
                                                               vss

M1 is 32 unit transistors (ten 2 um fingers at 0.13 um each) in a common-centroid array with the replica MR,
a full copy of M1, and the mirror device MB. The bias mirror holds MB's drain at M1's and drives M1's gate
through the rppd feed resistor Rfeed. The DAC sets the mirror's current in 32 binary steps of about 2%. The
comparator weighs the replica's drop across R_a against ten times the reference current across R_b = 6 R_a,
so the search ends with the core current at 1 x 6 x 10 x iref = 60 iref, whatever the process and
temperature. Lg, Ls, Ld and the match inductor are lumped models with a Q of 10 at 915 MHz, placed outside
the drawn cells.

Ports
-----

=================  =========  =====================================================================
pin                direction  function
=================  =========  =====================================================================
rfin               in         50 ohm RF input, DC blocked on chip
rfout              out        50 ohm RF output from the L-match, DC blocked on chip
iref               in         reference current, 10 uA into the pin
clk                in         1 MHz clock to the logic and the comparator
en                 in         enable, low holds the logic in reset with the sense path off
cex0, cex1, cex2   in         static Cex code, hold at 2 (cex1 high, cex0 and cex2 low), set in spice/cex_code.sp
done               out        calibration done, the sense path is off while it is high
vdd_rf             supply     RF core, through Ld
vdd                supply     DAC, bias mirror, input inverters and logic
vdd_cal            supply     resistor pair, replica and comparator (the sense path)
vss                ground     one substrate ground
=================  =========  =====================================================================

The analog top ``lna`` (spice/lna.sp) also brings out code0 to code4, sense_en and cmp toward the logic,
rtl/sar_cal.sv. spice/sar_cal_cosim.sp runs the logic inside ngspice through d_cosim and Icarus.

Operating conditions
--------------------

=====================  ===================================================
condition              range
=====================  ===================================================
vdd, vdd_rf, vdd_cal   1.14 to 1.26 V, one value for all three
temperature            -20 to 85 C
iref                   10 uA into the pin, settled before en rises
clk                    1 MHz (rated), rail to rail
source and load        50 ohm
Cex code               2 (915 MHz band) or 1 (868 MHz band), held
=====================  ===================================================

The figures below are given at four corners: tt (typical, 1.20 V, 27 C), ss_hot (slow, 1.14 V, 85 C,
passives at their worst case), ss_cold (slow, 1.14 V, -20 C, worst case) and ff_cold (fast, 1.26 V, -20 C,
best case). NF is referred to a 290 K source at every corner.

Start-up and calibration
------------------------

Bring up the supplies and iref with en low, then raise en. Raise en only once iref has settled at the pin.
Every bench drives iref with no capacitance beyond the pin's own. Capacitance on the pin, such as a bench
cable's, is charged by the reference current alone, and the DAC holds its step reference from the moment
the sense path turns on, two clock edges after en, so a search that starts before the pin has settled trims
the core current high.

The logic synchronises en over two clock edges, turns the sense path on for three settle cycles, so that
the reference sink's turn-on kick on iref has decayed, and then decides the five bits from the most significant one down. It changes the code on a rising edge, the comparator decides on the following falling edge, and the
logic reads that decision on the next rising edge. After the last decision the sense path is turned off,
and done rises one cycle later, once the bias loop has settled. Done therefore rises exactly eleven cycles
after the first rising edge that samples en high, 11 to 12 us after en at 1 MHz. While sense_en is low the
DAC adds half a step, so the held current is centred on the target instead of up to a step below it.

Dropping en at any time returns every output to its reset value at once (code 16, sense_en and done low).
Raise en again to repeat the search. The Cex code is static and is not part of the search.

The clock is rated at 1 MHz. Every decision that the logic reads then lies within 0.05 DAC step of the
value that its code settles to at the four corners, and within 0.07 step at the fast, hot, low-supply
crossing (residue bench, limit 0.1 step). At tt the search ends at
code 17 with a 2 MHz, 1 MHz or 0.5 MHz clock (make clock-rates), but the settling is rated at 1 MHz only.

.. figure:: trim_sequence.png

   Trim sequence at tt (trim bench, drawn cells extracted): the code, the core and sense currents, sense_en
   and done, with en raised at 1 us.

Results
-------

Each figure below comes from ``signoff run signoff/emmol.toml``. Every block is drawn, and every
transistor run simulates the extracted layouts, capacitance only. The bias mirror, the resistor pair, the
comparator, the output match and the input DC block run from Magic's extraction, and the input array, the
core, the replica and the DAC from their schematic unit devices with every capacitor of their extraction
(scripts/wired_netlist.py), because Magic's device for every finger made the runs four times longer and
renumbers the devices that the benches read. Every MOS is at the kit's post-layout setting (pre_layout=0).
The inductors are lumped. The netlist column names this as extracted. Rows marked allowance repeat the RF
figures from the same state with the drawn cells' MOS at the kit's pre-layout allowance (pre_layout=1), the other end of the
drawn input device's gate capacitance. The allowance applies to these netlists only, never to Magic's
netlist of every finger (What is not covered). Model rows come from the Verilog-A core model fitted in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 8 8 8 8 10 12

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - bench
     - netlist
   * - NF at 915 MHz, 290 K source
     - at most 4.0 dB
     - 2.36
     - 2.83
     - 1.99
     - 1.97
     - rf
     - extracted
   * - NF at 915 MHz, allowance
     - at most 4.0 dB
     - 2.57
     - 3.13
     - 2.21
     - 2.12
     - rf
     - extracted
   * - S21 at 915 MHz
     - at least 8 dB
     - 11.66
     - 10.73
     - 12.39
     - 11.83
     - rf
     - extracted
   * - S21 at 915 MHz, allowance
     - at least 8 dB
     - 10.43
     - 9.19
     - 10.89
     - 10.97
     - rf
     - extracted
   * - S11, worst from 902 to 928 MHz
     - at most -10 dB
     - -15.77
     - -19.54
     - -21.94
     - -12.95
     - rf
     - extracted
   * - S11, worst from 902 to 928 MHz, allowance
     - at most -10 dB
     - -15.73
     - -14.58
     - -13.75
     - -17.70
     - rf
     - extracted
   * - stability factor mu, least from 0.1 to 10 GHz
     - above 1
     - 1.0004
     - 1.0004
     - 1.0004
     - 1.0004
     - rf
     - extracted
   * - mu, least from 0.5 to 2 GHz
     -
     - 1.0151
     - 1.0146
     - 1.0145
     - 1.0157
     - rf
     - extracted
   * - core current after trim, uA
     - 552 to 648
     - 599.8
     - 602.3
     - 596.4
     - 609.3
     - trim
     - extracted
   * - done after enable, us
     - at most 20
     - 11.50
     - 11.50
     - 11.50
     - 11.50
     - trim
     - extracted
   * - sense current after done, uA
     - below 1
     - 0.061
     - 0.008
     - -0.004
     - 0.237
     - trim
     - extracted
   * - total supply power after done, mW
     - at most 1.6
     - 0.786
     -
     -
     -
     - trim
     - extracted
   * - gain of a 915 MHz tone after done, dB
     - at least 8
     - 11.62
     - 10.58
     - 12.22
     - 11.89
     - whole
     - extracted
   * - core current after a 20 us supply ramp, uA
     - 552 to 648
     - 599.8
     - 602.3
     - 596.4
     - 609.3
     - startup
     - extracted
   * - bias loop phase margin, sense path on and off, deg
     - at least 45
     - 90.0
     - 92.7
     - 82.1
     - 88.6
     - bias
     - extracted
   * - largest search residue, DAC steps
     - at most 0.1
     - 0.022
     - 0.019
     - 0.013
     - 0.046
     - residue
     - extracted
   * - M1 against the replica at code 16, %
     - within 0.5
     - +0.03
     - +0.42
     - +0.12
     - -0.28
     - replica
     - extracted
   * - comparator trip point against the balance, %
     - within 0.7 at tt and ss_cold
     - -0.09
     -
     - -0.07
     -
     - comparator
     - extracted
   * - model S21 less the transistors' S21, dB
     - at most 0.5 at tt, 0.25 at every corner
     - 0.004
     - 0.005
     - 0.005
     - 0.002
     - model
     - model and extracted
   * - model S11 at 915 MHz less the transistors', magnitude
     - at most 0.05
     - 0.0034
     - 0.0032
     - 0.0030
     - 0.0037
     - model
     - model and extracted
   * - IIP3 of the model, dBm (stretch)
     - at least -15
     - -11.38
     - -10.71
     - -9.88
     - -11.59
     - model
     - model
   * - NF less the fitted NFmin, dB (stretch)
     - at most 0.3
     - 0.27
     -
     -
     -
     - noisefit
     - extracted

The 20-sample mismatch run of the trim bench at tt gives core currents from 584.2 to 628.4 uA. The
comparator's own configuration gives an offset sigma of 1.28 mV over 20 samples at tt (1.02 mV over
100 samples, outside CI), and the DAC's own
configuration a spread of its reference sink of 0.14% (sigma over mean, 20 samples), both on the drawn
cells.
Over 100 samples of the array bench at tt, M1 against the replica spreads by a sigma of 1.61% (drawn
cells extracted).

.. figure:: rf_sparameters.png

   S21 and S11 against frequency at the trimmed code, at the four corners (rf bench, drawn cells extracted).

.. figure:: rf_noise_figure.png

   NF against frequency from a 290 K, 50 ohm source, at the four corners (rf bench, drawn cells extracted).

Bands
-----

The die serves each band with its own board network (spice/lna_board.sp: Lg, Ls, Ld and the match inductor)
and its own held Cex code (spice/cex_code.sp). The top lna runs the 915 MHz board, the board subcircuit's
defaults, and the top lna_868 runs the 868 MHz board. Both bands trim the same core current. Use these values
on your board:

==================================  ================  ================
application value                   902 to 928 MHz    863 to 870 MHz
==================================  ================  ================
Lg                                  22 nH             25 nH
Ls                                  2.6 nH            2.6 nH
Ld                                  38 nH             40 nH
match inductor                      34 nH             37.9 nH
inductor Q (models)                 10 at 915 MHz     10 at 866.5 MHz
Cex code (cex2 cex1 cex0)           2 (0 1 0)         1 (0 0 1)
==================================  ================  ================

The 868 MHz band's figures come from the rf_868 bench in ``signoff run signoff/emmol.toml`` (drawn cells
extracted), which runs its own trim on lna_868. Its limits are the specification's, with S11 held from 863
to 870 MHz. The 915 MHz band's figures are in the results above.

.. list-table::
   :header-rows: 1
   :widths: 40 14 9 9 9 9

   * - 863 to 870 MHz, rf_868 bench
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - NF at 866.5 MHz, 290 K source, dB
     - at most 4.0
     - 2.33
     - 2.77
     - 1.96
     - 1.97
   * - NF at 866.5 MHz, allowance, dB
     - at most 4.0
     - 2.52
     - 3.04
     - 2.15
     - 2.09
   * - S21 at 866.5 MHz, dB
     - at least 8
     - 12.06
     - 11.47
     - 13.12
     - 11.96
   * - S21 at 866.5 MHz, allowance, dB
     - at least 8
     - 10.89
     - 9.95
     - 11.64
     - 11.16
   * - S11, worst from 863 to 870 MHz, dB
     - at most -10
     - -17.60
     - -23.00
     - -26.75
     - -14.01
   * - S11, worst from 863 to 870 MHz, allowance, dB
     - at most -10
     - -16.11
     - -14.73
     - -13.81
     - -18.72
   * - stability factor mu, least from 0.1 to 10 GHz, both views
     - above 1
     - 1.0004
     - 1.0004
     - 1.0004
     - 1.0004
   * - trimmed code
     -
     - 17
     - 18
     - 18
     - 17
   * - core current after trim, uA
     - 552 to 648
     - 600.6
     - 603.0
     - 597.2
     - 610.1

The band meets the same design margins as the 915 MHz band: S11 at most -14 dB at tt and S21 at least
9.5 dB at ss_hot, in both views. Its core current reads about 0.12% above the 915 MHz band's, because the
Q-10 inductor model gives the 868 MHz board's Ls 0.079 ohm less DC resistance. At 915 MHz, S21 with the
allowance at ss_hot is 9.19 dB, 0.31 dB under the same margin (design notes, S21 with the allowance at
ss_hot).

Noise parameters
----------------

The noisefit bench sweeps the source impedance over ten points at 915 MHz and fits the noise parameters
with emmol/noisefit.py. At tt (drawn cells extracted, post-layout view) NFmin is 2.09 dB at
Zopt = 88.2 + j21.2 ohm with Rn = 22.1 ohm, and the NF at 50 ohm lies 0.27 dB above NFmin, which shows the
noise match at the core's one current.

.. figure:: noise_circles.png

   NF at the ten source impedances and circles of constant NF from the fitted parameters, at tt (noisefit
   bench, drawn cells extracted).

Core model
----------

model/emmol_core.va models M1, M2 and the Cex bank for system simulation, with the core's whole admittance
between gate, source, drain and ground. Its equations and fit are given in the Core model document
(doc/model.rst). The model bench fits it at each corner at the trimmed bias and compares it with the
transistors in the same run (``signoff run signoff/emmol.toml``, drawn cells extracted). The table gives the
main fitted elements. The bench prints all of them.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - model bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ct, gate to source, fF
     - 1052.8
     - 1104.0
     - 1129.9
     - 1009.7
   * - rg, ohm
     - 10.32
     - 10.79
     - 8.99
     - 10.15
   * - cgb, gate to ground, fF
     - 155.1
     - 151.9
     - 147.9
     - 154.0
   * - csb, source to ground, fF
     - 214.4
     - 238.3
     - 227.8
     - 199.1
   * - gm1, mS
     - 13.37
     - 12.41
     - 15.34
     - 14.89
   * - gm3, A/V^3
     - 0.511
     - 0.422
     - 0.487
     - 0.585
   * - tau, lag of gm, ps
     - 9.02
     - 9.09
     - 8.03
     - 8.32
   * - tcas, lag of the cascode, ps
     - 38.8
     - 43.6
     - 36.7
     - 35.2
   * - cdg, drain to gate, fF
     - 12.58
     - 13.18
     - 10.14
     - 11.82
   * - cdb, drain to ground, fF
     - 196.6
     - 200.7
     - 193.9
     - 194.1
   * - gds, uS
     - 36.6
     - 42.6
     - 32.7
     - 31.0
   * - en, nV/sqrt(Hz)
     - 0.894
     - 1.009
     - 0.785
     - 0.786
   * - model S21 at 915 MHz, dB
     - 11.67
     - 10.73
     - 12.39
     - 11.83
   * - transistors' S21 at 915 MHz, dB
     - 11.66
     - 10.73
     - 12.39
     - 11.83
   * - model S11 at 915 MHz, dB
     - -18.29
     - -22.88
     - -26.77
     - -14.73
   * - transistors' S11 at 915 MHz, dB
     - -18.39
     - -22.93
     - -26.80
     - -14.82
   * - model S11, worst from 902 to 928 MHz, dB
     - -15.67
     - -19.43
     - -21.80
     - -12.86
   * - model NF at 915 MHz, dB
     - 2.32
     - 2.82
     - 2.00
     - 1.91
   * - model IIP3, dBm
     - -11.38
     - -10.71
     - -9.88
     - -11.59
   * - IM3 slope over 6 dB of input, dB
     - 17.88
     - 17.89
     - 17.90
     - 17.87

The model's S21 lies within 0.006 dB of the transistors' and its S11 at 915 MHz within 0.004 of theirs as a
complex reflection coefficient, at every corner (project rows, limits 0.25 dB and 0.05). Its NF lies within
0.06 dB of the transistors' (rf bench), although its one noise source lacks M1's induced gate noise and its
correlation. IIP3 comes from a two-tone run of the model at -42 and -36 dBm for each tone, which the bench
accepts only when IM3 rises by 18 +- 1 dB between them. The same two-tone on the whole extracted circuit at
tt (``make two-tone``, outside CI, code 17) gives an IIP3 of -10.72 dBm with IM3 rising 17.72 dB, 0.66 dB
above the model's -11.38 dBm.

The model's cubic term is expansive at M1's operating point (gm3 above zero at every corner), so its gain
rises with the input and it has no compression point. Take large-input behaviour from the transistors
(Large input).

Large input
-----------

IEEE 802.15.4 asks a receiver to work with -20 dBm at its input. ``make compression`` (outside CI) runs the
whole circuit, drawn cells extracted, after its trim, with one 915 MHz tone from a 50 ohm source into a
50 ohm load, from -35 to -10 dBm of available power in 2.5 dB steps. Each level is a transient of 400
periods from the settled state at a fixed maximum step of a two-hundredth of the period, and the bench
reads the gain and the supply currents over the last 50 periods, refusing a level whose last two windows
of 50 periods differ by more than 0.005 dB or 0.1% of core current. A corner takes about 100 minutes on one core. The
ff_cold figures below come from a second ``signoff sim`` of the same configuration, started beside the
first, which ran tt and ss_hot on two cores.

==============================================  ==========  ==========  ==========
figure                                          tt          ss_hot      ff_cold
==============================================  ==========  ==========  ==========
gain at -35 dBm, dB                             11.69       10.74       11.86
gain change at -20 dBm, dB                      +0.47       +0.47       +0.59
core current at -20 dBm, uA (idle)              981 (600)   933 (602)   1061 (609)
supply power at -20 dBm, mW (idle)              1.243       1.127       1.408
                                                (0.786)     (0.750)     (0.839)
input 1 dB compression point, dBm               -11.7       -11.5       none above -10
==============================================  ==========  ==========  ==========

The gain rises with the input up to -20 dBm, as the model's expansive cubic predicts, and then falls. The
core current rises with the input, because M1 rectifies the tone: by 2 to 3% at -35 dBm, 19 to 26% at
-25 dBm and 55 to 74% at -20 dBm (ss_hot to ff_cold). At -20 dBm the gain has moved by +0.47 to +0.59 dB and
the supply power stays below the specification's 1.6 mW, so the amplifier serves the standard's maximum
input level. At ff_cold the gain is still within 1 dB of its small-signal value at -10 dBm (11.04 dB). The
core model has no compression point: its cubic term is expansive at every corner, so take large-input
figures from this run. A gain step for large inputs is not built; this run shows none is needed to hold
the gain within 1 dB up to -12.5 dBm.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - input, dBm
     - tt gain, dB
     - tt core rise, %
     - ss_hot gain, dB
     - ss_hot core rise, %
     - ff_cold gain, dB
     - ff_cold core rise, %
   * - -35.0
     - 11.69
     - +2.3
     - 10.74
     - +1.9
     - 11.86
     - +2.7
   * - -32.5
     - 11.71
     - +4.0
     - 10.76
     - +3.4
     - 11.88
     - +4.7
   * - -30.0
     - 11.75
     - +7.1
     - 10.80
     - +6.0
     - 11.91
     - +8.4
   * - -27.5
     - 11.81
     - +12.5
     - 10.85
     - +10.6
     - 11.97
     - +14.7
   * - -25.0
     - 11.91
     - +21.9
     - 10.95
     - +18.6
     - 12.07
     - +25.7
   * - -22.5
     - 12.08
     - +38.0
     - 11.10
     - +32.3
     - 12.25
     - +44.5
   * - -20.0
     - 12.16
     - +63.5
     - 11.22
     - +55.0
     - 12.45
     - +74.1
   * - -17.5
     - 11.86
     - +98.4
     - 10.97
     - +87.9
     - 12.39
     - +113.8
   * - -15.0
     - 11.37
     - +146.3
     - 10.46
     - +134.4
     - 12.06
     - +165.4
   * - -12.5
     - 10.86
     - +213.5
     - 9.94
     - +201.1
     - 11.64
     - +235.2
   * - -10.0
     - 10.30
     - +303.5
     - 9.44
     - +293.8
     - 11.04
     - +326.1

Calibration logic
-----------------

rtl/sar_cal.sv is synthesisable SystemVerilog. Its self-checking testbench (tb/sar_cal_tb.sv, logic bench)
runs every trim target and half a step either side around a model of the DAC and comparator, drops en
after each edge of a search, and checks from power-up that no output is unknown after reset or while en is
low. It reports no failed check and no unknown output (logic bench).

The logic is placed and routed by the kit's stock OpenROAD flow (flow bench, flow/config.mk) in a
150.7 um by 151.2 um block, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5%
derate. The routed block has a worst setup slack of 48.9 ns and a worst hold slack of 0.10 ns over both
corners, with no detailed-route violation (flow bench).

Layout
------

=================  ==========  ==================================================================
cell               area, um2   contents
=================  ==========  ==================================================================
lna_input_array    4047.8      M1 and MR (32 units each), MB (2 units) about one centroid, dummies
lna_core           3683.3      cascode M2, Cex bank and switches, cascode gate bypass
lna_bias_mirror    4198.4      MB's cascode copy, level shift, gate drive, start-up sink, Rfeed
lna_replica        2165.9      MR's cascode and source resistor
lna_rppd_pair      1440.0      R_a and R_b in one row with dummies, PMOS header
lna_dac            37594.6     diode and 10 x iref sink in one long-unit array, code sources in one
                               PMOS array, switches, input inverters, 4 pF hold capacitor in two
                               units
lna_comparator     8698.5      cross-coupled input pair, balance resistors, mirrored input
                               capacitors and latch halves, strobe gate, SR latch
lna_output_match   11819.9     shunt capacitor at the drain, output DC block (two 5 pF units)
lna_dc_block       8146.3      input DC block (two 5 pF units)
=================  ==========  ==================================================================

The areas are those that signoff prints for each cell's own configuration. The layout scripts check the
matching that each cell needs and fail beyond their limits:

- The input array's M1, MR and MB share one centroid, and M1's and MR's source paths (0.358 and 0.349 ohm)
  differ by less than 0.3 ohm.
- The resistor pair's R_a and R_b share one centroid, and its wiring moves R_b/R_a by +0.028% (limit 0.05%).
- The DAC's reference diode (5 units) and sink (50 units) share one centroid in an array of 11 rows of five
  long units with dummies at both ends of every row. Every group of two or more PMOS code units sits on the
  reference diode's centroid, and bit 0's single unit sits one column from it. The sources of the diode's
  and the sink's switches lie 16 uV apart at their currents (limit 50 uV).
- The comparator's two input sides share one centroid in two rows of eight, and its input capacitors,
  latch halves and node wiring are mirror images about one axis.

.. figure:: layout.png

   The drawn cells, each at the same scale (``make snapshot``). Lg, Ls, Ld and the match inductor
   are lumped and not drawn.

What is not covered
-------------------

Extraction is capacitance only, so the wiring resistance in matched paths is computed by the layout scripts, and the inductors are ideal Q = 10 models with no
substrate coupling. On Magic's netlist of every finger (pre_layout=0) for the input array, the core and the
replica, the rf bench at tt trims to code 17 and reads NF 2.68 dB, S21 9.92 dB and S11 -13.50 dB, which is
1.74 dB less S21 and 2.3 dB less return loss than the 11.66 dB and -15.77 dB of the unit devices that CI
uses (``signoff sim`` of the rf bench at tt on a copy of signoff/emmol.toml whose only ``extracted`` key is
the DAC's, because the bench reads the DAC's devices by name). The kit's model gives each one-finger device
the outer fringe that it divides among a unit's fingers, about 229 fF more on M1. That netlist therefore
already holds more gate capacitance than the allowance view, so the allowance is not added to it: the same
run with the allowance added reads S11 -9.63 dB and S21 8.54 dB, because it counts the gate's extra
capacitance twice. Magic's netlist has been run at tt only. The DAC's reference sink runs 1.9% above ten times its
diode at ff_cold, because its drain sits 0.21 V above the diode's (dac bench, drawn DAC), which is most of
the +1.55% that the trim reads there. The core current row holds, and the miss of the plan's 0.5%
systematic trim budget is listed in signoff/pending. ngspice has no periodic noise analysis, so the noise of
the clocked sense path is not simulated; it is off after done.
