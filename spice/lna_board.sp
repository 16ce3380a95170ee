* Emmol board network

* The defaults are the 915 MHz band's board. Every inductor has a Q of 10 at fq.
.subckt lna_board g1 g s d m vdd_rf vss lg=22n ls=2.6n ld=38n lm=34n fq=915e6

* gate inductor, centred between M1's two gate-capacitance views
xlg g1 g ind_q10 l={lg} fq={fq}

* source degeneration
* Ls of 2.6 nH lifts Re(Zin) to about 44 ohm with Lg's loss and M1's gate resistance.
xls s vss ind_q10 l={ls} fq={fq}

* drain tank, tuned by the core's output and the match's shunt capacitor
xld vdd_rf d ind_q10 l={ld} fq={fq}

* output match's series inductor
xlm d m ind_q10 l={lm} fq={fq}
.ends lna_board
