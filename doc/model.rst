Core model
==========

model/emmol_core.va is a Verilog-A model of the LNA core for OpenVAF. It stands between M1's gate, M1's
source and M2's drain in place of M1, M2 and the Cex bank, and it drives the same DC block, board network
and output match as the transistors. ``make model`` compiles it into build/model/emmol_core.osdi, which
signoff/emmol.toml loads into every simulation.

The model carries the signal only. Its DC current is zero at the fitted bias, so you bias nothing, and the
bias feed resistor from the mirror is all that ties the gate to ground. The model's branches to ground
return to the simulator's ground, which stands for the bulk, M2's gate and the supplies, all of them AC
ground in the circuit.

The model reproduces the core's whole three-terminal admittance matrix at 915 MHz, so its S21 and S11 at
915 MHz agree with the transistors' to the accuracy of the runs.

Equations
---------

The gate reaches the gate-source capacitance ct through a series resistance rg. M1's channel current
follows the voltage across ct through a first-order lag on the internal node ``lag``. The channel draws its
current from the cascode node, which M2 holds at AC ground, and M2 passes that current to the drain
through a second first-order lag on the internal node ``cascode``. Both internal nodes have a conductance
of 1 S to ground, so V(lag) is in volts and V(cascode) is the cascode's current in amperes::

    I(g, gi)     = V(g, gi) / rg
    I(gi, s)     = ct dV(gi, s)/dt
    I(g)         = ggb V(g) + cgb dV(g)/dt + cgx dV(g)/dt
    I(s)         = gsb V(s) + csb dV(s)/dt + csx dV(s)/dt - i_ch

    V(lag)      + tau dV(lag)/dt      = V(gi, s)
    i_ch         = gm1 V(lag) + gm3 V(lag)^3 - gmb V(s)
    V(cascode)  + tcas dV(cascode)/dt = i_ch - cgx dV(g)/dt - csx dV(s)/dt

    I(d)         = V(cascode) + gdb v_d + cdb dV(d)/dt
    I(d, s)      = gds (v_d - V(s)) + cds dV(d, s)/dt
    I(d, g)      = gdg (v_d - V(g)) + cdg dV(d, g)/dt
    v_d          = V(d) - vds0
    noise        : I(d, s) white, density gm1^2 en^2

Each element stands for a part of the core:

- ct and rg are M1's gate-source capacitance and the Cex bank, with the series resistance of M1's gate
  and the bank's switches.
- cgb and ggb take the gate's capacitance to ground, M1's gate-bulk charge among it. csb and gsb take the
  source's, M1's source junction and the Cex switches' junctions among it.
- cgx is the gate's coupling into the cascode node (M1's gate-drain capacitance), and csx the source's.
  Their currents reach the drain through M2, like the channel current.
- gmb is the channel current's response to the source voltage at a fixed gate, M1's body effect and its
  drain conductance together.
- tau is the lag of M1's transconductance behind the voltage across ct, and tcas the lag that the
  cascode node's capacitance adds before M2 delivers the current to the drain.
- cdg and gdg are the feedback from the drain to the gate that M2 leaves. cds and gds return drain
  current to the source, and cdb and gdb to ground.

en is the input-referred noise voltage of the core, referred to the voltage across ct. It is injected at
the drain as a current of gm1 en, where the channel noise of M1 lies. A noise source in series with the
gate would be raised by the input network's voltage gain, whereas the feedback through Ls roughly halves
drain noise at match, so such a model reads about 1.3 dB high at typical. No other element is noisy,
because en carries all the noise of the core, the Cex switches and the gate wiring.

The conductances at the drain act on v_d, the drain voltage less the fitted drain-source voltage vds0, so
that they draw no DC current. The gate and the source sit at 0 V in every deck that uses the model.

The model holds no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them without
error and gets them wrong. The lags are continuous-time sections for the same reason.

Parameters and their fit
------------------------

The model bench (benches/model.py) fits every parameter at each corner from one block run of the core,
made in the same run at that corner's trimmed bias. The bench first runs the trim search and settles the
whole circuit with the sense path off, as the rf bench does. The block run then holds M1's gate, M1's
source and M2's drain at their settled voltages with ideal sources, holds every other pin of the input
array and the core at its settled voltage, and runs an operating point, three AC analyses at 915 MHz, a
.noise analysis and a DC sweep of the gate. Each AC analysis drives one of the gate, source and drain
sources, and reads the current into all three terminals, which gives the admittance matrix Y with ground
as the reference. In the table, Y_ij is the current into terminal i with terminal j driven, w is 2 pi
915 MHz, and G + jwC splits a branch admittance into its conductance and capacitance. The fit is
emmol/model_fit.py.

=================  ==========  ==================================================================
parameter          unit        fitted from
=================  ==========  ==================================================================
rg, ct             ohm, F      -Y_gs = 1/(rg + 1/(jw ct)), the gate's current under source drive
gm1, tau           S, s        Y_gs - Y_sg = gm1 / ((1 + jw tau)(1 + jw rg ct)), the channel
                               current seen at the source
tcas, cgx          s, F        Y_dg - Y_gd = (Y_gs - Y_sg - jw cgx) / (1 + jw tcas), solved for
                               its two real unknowns
gmb, csx           S, F        Y_ds - Y_sd = -(Y_gs - Y_sg + gmb + jw csx) / (1 + jw tcas)
ggb, cgb           S, F        the gate's row sum less jw cgx
gsb, csb           S, F        the source's row sum less gmb + jw csx
gdb, cdb           S, F        the drain's column sum
gds, cds           S, F        -Y_sd
gdg, cdg           S, F        -Y_gd
gm3                A/V^3       third-order coefficient of a fifth-order polynomial fitted to the
                               drain current over the gate voltage, +-40 mV about the bias in
                               2 mV steps
en                 V/sqrt(Hz)  .noise of the drain current referred to the gate, times abs(Y_dg)
                               over gm1
vds0               V           drain-source voltage of the operating point
=================  ==========  ==================================================================

There are as many real parameters in the linear part as the matrix has real numbers, so every one follows
in closed form and the model's matrix equals the transistors' at 915 MHz. ct comes from the gate-source
branch alone. The gate's capacitance to ground is a separate element, so it is not counted twice. The
block run prints its admittances with ten digits, because the row sums and the cascode terms subtract
currents that nearly cancel.

The fit fails on a missing, repeated or unreadable figure, a gate sweep that is short, garbled or misses
the operating point, a gate-source branch that is not a lossy capacitor, a source current that falls as
the gate rises, noise that is not positive, and a negative tau, tcas, cgx, csx, gmb, cgb, csb, cdb, gds,
cds or cdg. A run with swapped, sign-flipped or missing terminal currents fails one of these. The block's
drain current must be within 1% of the settled circuit's core current. The DC sweep runs at a relative
tolerance of 1e-6, because Newton's default stop leaves errors comparable to the cubic term. ggb, gsb, gdb
and gdg may take either sign.

tests/test_model_fit.py fits a core of known parameters (tests/cases/core_known.sp), which is built from
the model's own elements with a square term beside the cubic one. It is fitted as drawn, with the gate's
and the source's capacitances, couplings and the two lags swapped, and with a negative gm3. The compiled
model is fitted back to the same figures, and the fit is fed missing, garbled and sign-flipped matrices.

The model in the circuit
------------------------

The model bench builds the RF path from the instance lines of spice/lna.sp itself (the input DC block, the
wire load on its input, the output match and the top's instance of the board network lna_board) and the
gate feed resistor of spice/lna_bias_mirror.sp, whose bias end is held at AC ground. A change to the
board therefore moves the model's figures as it moves the transistors'.

The transistors' S-parameters come from the settled whole circuit at the trimmed code, and the model's
from the same .sp analysis, 902 to 928 MHz in 1 MHz steps, with 50 ohm ports. The bench prints these
figures besides the fitted parameters:

====================  ==================================================================================
figure                meaning
====================  ==================================================================================
s21_error_db          abs(model's S21 less the transistors' S21) in dB at 915 MHz
s11_difference        abs(model's S11 less the transistors' S11) at 915 MHz, as complex reflection
                      coefficients
transistor_s21_db     the transistors' S21 at 915 MHz, and s21_db the model's
transistor_s11_f0_db  the transistors' S11 at 915 MHz, and s11_f0_db the model's
transistor_s11_db     the transistors' worst S11 from 902 to 928 MHz, and s11_db the model's
nf_db                 the model's NF at 915 MHz against a 290 K, 50 ohm source
iip3_dbm              the model's IIP3 from the two-tone run, with im3_slope_db
====================  ==================================================================================

The S11 agreement is given as a difference of reflection coefficients, because a difference in dB says
little near -20 dB.

IIP3 comes from a transient two-tone of the model at 910 and 920 MHz into 50 ohm, whose IM3 products lie
at 900 and 930 MHz. The run holds a fixed maximum step of 5.38 ps, a two-hundredth of the period at
930 MHz, because ngspice's own step leaves an IM3 floor that scales with the tones. The networks settle
for 300 ns, and the next 100 ns, one period of the 10 MHz spacing, are read by projecting the output
onto each frequency. Two runs at -42 and -36 dBm for each tone must show IM3 rising by 18 +- 1 dB, or the
bench fails. iip3_dbm is taken from the lower level. ``python3 benches/model.py --transistors`` runs the
same two-tone on the whole circuit at its trimmed code.

Limits of the model
-------------------

Every branch is a conductance beside a capacitance fitted at 915 MHz, so the model is exact at 915 MHz
only. Across the band its worst S11 lies within 0.15 dB of the transistors' (see Results).

The model holds the cascode node at AC ground, while in the transistors it swings with the channel
current through M2's source impedance. The fit folds that swing into the branch values, so they are
effective values at 915 MHz rather than device capacitances. gsb, for one, comes out near -80 uS at every
corner.

The model has no square term, so it shows neither the rise of the core current under a large signal nor
the IM3 that the square term makes through Ls. Its fitted cubic is expansive at M1's gm/ID near 23, so it
gives no compression point. Its noise is one white source, so the induced gate noise of M1 and its
correlation with the drain noise are lost.

Results
-------

The table holds the model bench at each corner (``signoff sim signoff/emmol.toml model``), with every
cell from its extracted netlist.

====================================  ========  ========  ========  ========
model bench                           tt        ss_hot    ss_cold   ff_cold
====================================  ========  ========  ========  ========
trimmed code                          17        18        18        17
rg, ohm                               10.32     10.79     8.99      10.15
ct, fF                                1052.8    1104.0    1129.9    1009.7
ggb, uS                               74.8      69.7      72.0      75.6
cgb, fF                               155.1     151.9     147.9     154.0
gsb, uS                               -82.4     -81.9     -78.6     -82.3
csb, fF                               214.4     238.3     227.8     199.1
gm1, mS                               13.37     12.41     15.34     14.89
gm3, A/V^3                            0.511     0.422     0.487     0.585
tau, ps                               9.02      9.09      8.03      8.32
gmb, mS                               2.195     2.138     2.392     2.293
cgx, fF                               119.7     114.9     128.2     127.2
csx, fF                               105.5     100.8     102.5     105.8
tcas, ps                              38.84     43.56     36.66     35.17
gdb, uS                               -2.55     1.83      -11.56    -5.82
cdb, fF                               196.6     200.7     193.9     194.1
gds, uS                               36.6      42.6      32.7      31.0
cds, fF                               5.49      5.69      4.78      5.20
gdg, uS                               -1.12     0.69      -4.66     -2.50
cdg, fF                               12.58     13.18     10.14     11.82
en, nV/sqrt(Hz)                       0.894     1.009     0.785     0.786
transistors' S21 at 915 MHz, dB       11.661    10.726    12.385    11.828
model's S21 at 915 MHz, dB            11.665    10.731    12.390    11.831
s21_error_db                          0.0040    0.0050    0.0048    0.0023
transistors' S11 at 915 MHz, dB       -18.39    -22.93    -26.80    -14.82
model's S11 at 915 MHz, dB            -18.29    -22.88    -26.77    -14.73
s11_difference                        0.0035    0.0032    0.0030    0.0037
transistors' worst S11 in band, dB    -15.77    -19.54    -21.94    -12.95
model's worst S11 in band, dB         -15.67    -19.43    -21.80    -12.86
model's NF, dB                        2.32      2.82      2.00      1.91
iip3_dbm                              -11.38    -10.71    -9.88     -11.59
im3_slope_db                          17.88     17.90     17.90     17.87
====================================  ========  ========  ========  ========
