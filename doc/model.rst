Core model
==========

model/emmol_core.va is a Verilog-A model of the LNA core for OpenVAF. It stands between M1's gate, M1's
source and M2's drain in place of M1, M2 and the Cex bank, and it drives the same lumped Lg, Ls, Ld and
output match as the transistors. ``make model`` compiles it into build/model/emmol_core.osdi, which
signoff/emmol.toml loads into every simulation.

The model carries the signal only. Its DC current is zero, so you bias nothing, and the bias feed resistor
from the mirror is all that ties the gate to ground.

Equations
---------

The gate sees a series resistance into the total gate-source capacitance, and the drain current is set by
the voltage across that capacitance::

    I(g, gi) = V(g, gi) / rg
    I(gi, s) = ct dV(gi, s)/dt
    v_gs     = V(gi, s)
    I(d, s)  = gm1 v_gs + gm3 v_gs^3 + gout (V(d, s) - vds0) + cout dV(d, s)/dt
    noise    : I(d, s) white, density gm1^2 en^2

en is the input-referred noise voltage of the core, referred to v_gs. It is injected at the drain as a
current of gm1 en, where the channel noise of M1 lies. A noise source in series with the gate would be
raised by the input network's voltage gain, whereas the feedback through Ls roughly halves drain noise at
match, so such a model reads about 1.3 dB high at typical. rg is noiseless, because en already carries all
the noise of the core, the Cex switches and the gate wiring.

The model holds no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them without
error and gets them wrong.

Parameters and their fit
------------------------

The model bench (benches/model.py) fits every parameter at each corner from one block run of the core,
made in the same run at that corner's trimmed bias. The bench first runs the trim search and settles the
whole circuit with the sense path off, as the rf bench does. The block run then holds M1's gate, source
and M2's drain at their settled voltages with ideal sources, holds every other pin of the input array and
the core at its settled voltage, and runs an operating point, two AC analyses at 915 MHz, a .noise
analysis and a DC sweep of the gate. emmol/model_fit.py reads the run and fits the parameters.

=========  ==========  ===========================================================================
parameter  unit        fitted from
=========  ==========  ===========================================================================
rg         ohm         real part of 1/Y11, the gate driven with the source and drain held
ct         F           imaginary part of 1/Y11, as -1/(w Im(1/Y11))
gm1        S           abs(Y21 (1 + j w rg ct)), the drain current's response to the gate
gm3        A/V^3       third-order coefficient of a fifth-order polynomial fitted to the drain
                       current over the gate voltage, +-40 mV about the bias in 2 mV steps
en         V/sqrt(Hz)  .noise of the drain current referred to the gate, divided by abs(1 + j w rg ct)
gout       S           real part of Y22, the drain driven with the gate and source held
cout       F           imaginary part of Y22 over w
vds0       V           drain-source voltage of the operating point
=========  ==========  ===========================================================================

The fit fails on a missing, repeated or unreadable figure, a gate sweep that is short, garbled or misses
the operating point, a gate impedance that is not a lossy capacitor, a drain current that falls as the
gate rises, a drain admittance that is not a conductance with a capacitance, and noise that is not
positive. The block's drain current must be within 1% of the settled circuit's core current. The DC sweep
runs at a relative tolerance of 1e-6, because Newton's default stop leaves errors comparable to the cubic
term. tests/test_model_fit.py fits a core of known parameters (tests/cases/core_known.sp, with a square
term beside the cubic one and gm3 of either sign), fits the compiled model back to the same figures, and
feeds the fit garbled and missing runs.

The model in the circuit
------------------------

The model bench builds the RF path from the instance lines of spice/lna.sp itself (the input DC block,
Lg, the wire load on its input, Ls, Ld and the output match) and the gate feed resistor of
spice/lna_bias_mirror.sp, whose bias end is held at AC ground. A change to Lg in lna.sp therefore moves
the model's figures as it moves the transistors'. The bench prints s21_db, s11_db and nf_db of the model
at 915 MHz with 50 ohm ports, and s21_error_db, the magnitude of the model's S21 less the transistors' S21
from the same run.

IIP3 comes from a transient two-tone of the model at 910 and 920 MHz into 50 ohm, whose IM3 products lie
at 900 and 930 MHz. The run holds a fixed maximum step of 5.38 ps, a two-hundredth of the period at
930 MHz, because ngspice's own step leaves an IM3 floor that scales with the tones. The networks settle
for 300 ns, and the next 100 ns, one period of the 10 MHz spacing, are read by projecting the output
onto each frequency. Two runs at -42 and -36 dBm for each tone must show IM3 rising by 18 +- 1 dB, or the
bench fails. iip3_dbm is taken from the lower level.

Limits of the model
-------------------

The model has no reverse transmission, so Y12 of the cascode is taken as zero, and it keeps gm1 real, so
the phase of Y21 beyond the input network's is lost. Both act on the input impedance through Ls, and the
model's S11 differs from the transistors' (see Results). It has no square term, so it shows neither the
rise of the core current under a large signal nor the IM3 that the square term makes through Ls. Its
noise is one white source, so the induced gate noise of M1 and its correlation with the drain noise are
lost.

Results
-------

At tt the model bench (``signoff run signoff/emmol.toml``, drawn cells extracted) fits ct = 1.586 pF,
rg = 8.50 ohm, gm1 = 13.14 mS, gm3 = 0.509 A/V^3, en = 0.915 nV/sqrt(Hz), cout = 261.7 fF and
gout = 46.7 uS. The model's S21 at 915 MHz is 11.49 dB against the transistors' 11.36 dB, a difference of
0.13 dB against the 0.5 dB that the specification allows. Its worst S11 in band is -11.63 dB against the
transistors' -12.32 dB, its NF 2.59 dB against 2.48 dB, and its IIP3 -12.27 dBm with IM3 rising 17.93 dB
for 6 dB of input. The datasheet lists the fit and the figures at every corner. Across the four corners the
S21 difference is at most 0.47 dB (ss_hot), and the model's S11 differs from the transistors' by up to
2 dB.
