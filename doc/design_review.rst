Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that they worked through by hand. The
plan was then fixed, and no requirement was eased. The last column names the test or run that now covers
the case, and says where none has been run yet.

Findings 13 to 17 come from a second reading, of the plan as revised for the drawn core, the bias loop and
the planted faults, worked by hand in the same way. Findings 18 to 23 come from a third reading, of the
signed-off design: 18 and 19 from runs that change one thing each, the rest worked by hand from the
netlists and the kit's files. Findings 24 to 28 come from a fourth reading, of the plan as revised for the
868 MHz band, the model's admittances and large input, worked by hand from the netlists, the model and its
fit, and the rf and model benches; 28 comes from that reading's runs in a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The replica cannot match M1 to 2% with K = 4 and one instance each. The kit draws each instance's
       length once (2 nm, 1 sigma, on about 72 nm), and its threshold at 3.9 mV um / sqrt(WL), so MR
       against M1 spreads 4 to 5% and the 20-sample core current row fails with about 90% probability.
     - high
     - K = 1. M1 and MR are each 32 repeated instances of one unit finger, drawn as separate PCells.
       R_b = 6 R_a keeps the sense current near 700 uA. Long-L comparator pair and reference mirror.
     - replica_mismatch row in CI on the array bench (the input array alone, 100 fixed-seed samples at tt,
       extracted array): sigma of I(M1)/I(MR) - 1 is 1.61%. The locked 20-sample core_current_mismatch row
       (trim bench, tt, drawn cells extracted): 584.2 to 628.4 uA. On the schematic it read 577.8 to 622.4 uA
       before the DAC's hold was changed (design notes, Mismatch on the drawn cells).
   * - 2
     - rfout had a DC path to vdd_rf through Ld and the series match inductor: about 14 mA into a 50 ohm
       load, and about 17 mW at tt, while the S-parameter rows still looked right.
     - high
     - A series cap_cmim DC block at rfout, absorbed into the match.
     - rf bench at every corner prints the settled vdd_rf current and V(rfout) (signoff run
       signoff/emmol.toml, drawn cells extracted): 599.84 uA and 0.0 mV at tt, V(rfout) 0.0 mV at every
       corner. trim.core_ua at every corner is 596.4 to 609.3 uA.
   * - 3
     - Ct near 1 pF is no PCSNIM point at Cgs = 0.2 pF: Re(Zopt) is about 15 ohm, and moving Ct to
       0.52 pF needs 58 nH of Lg + Ls whose loss alone costs F - 1 = 0.67.
     - medium
     - Ct is set from Re(Zopt) = 50 ohm less Lg's loss at the chosen Cgs.
     - noisefit bench at tt (signoff run signoff/emmol.toml, drawn cells extracted): Zopt = 88.2 + j21.2 ohm,
       NFmin 2.09 dB, Rn 22.1 ohm, NF at 50 ohm 0.27 dB above NFmin, so the stretch row is met. Re(Zopt)
       stays outside 50 +- 10 ohm, because pulling it there costs about 1.5 dB of S21 (design notes, Noise
       match). rf.nf_db at ss_hot is 2.83 dB (3.13 dB in the allowance view).
   * - 4
     - The replica missed M1's source drop (1.1 mV across Ls's series resistance, 1.8% of current) and
       the 0.3 V drain-voltage difference behind a cascode gain of 10 (3 to 6% at ss_cold).
     - medium
     - A source resistor in MR matched to Ls's DC resistance. M2 and MRC long enough for a cascode gain of
       30 or more. The systematic residue is budgeted at 0.5%.
     - replica_systematic row at every corner (replica bench) (signoff run signoff/emmol.toml, drawn cells
       extracted): +0.03, +0.42, +0.12 and -0.29% at tt, ss_hot, ss_cold and ff_cold, drains within 3.5 mV.
       The first design (rsil source resistor, schematic) gave -0.55% at ff_cold; its temperature coefficient
       was the cause, and the resistor is now rppd (design notes, Replica source resistor). At the ss, 85 C,
       bcs crossing the row read -0.47% with the drawn cells (outside CI, Crossings below). The rf bench
       prints replica_error_pct and drain_difference_mv at the trimmed code.
   * - 5
     - A plain search ends 0 to 1 step below the target, and M1's gate settles through Rfeed into Ct and
       Cblk with an unbudgeted pole.
     - medium
     - The search target is raised by half a step, and M1's gate is settled before done is counted.
     - The DAC adds half a step while sense_en is low, and the logic raises done one cycle after the sense path turns off. Stepping iref moves the DAC and the target together, so make target-steps (trim bench at tt, schematic, outside CI) raises the target instead, with a bench current drawn from node b, across one step in fifths. The residue runs -1.05% at code 16, then +0.68, +0.22, -0.23 and -0.68% at code 17 and +1.02% at code 18, all within +-1.15%.
   * - 6
     - A DAC range of +-25% barely covered MB's own mismatch and its VDS difference to M1, so the trimmed
       code reached a rail in about 2% of 20-sample runs before corner drift.
     - medium
     - DAC range at least +-35% in steps of at most 2.3%, with MB's VDS following M1's.
     - trim bench at every corner prints the trimmed code (signoff run signoff/emmol.toml, drawn cells
       extracted): 17, 18, 18 and 17 at tt, ss_hot, ss_cold and ff_cold. make trim-codes (trim bench, 100
       fixed-seed samples at tt, schematic with the rppd replica resistor, outside CI, not rerun since the
       input match moved to Ls 2.6 nH) gave codes 11 to 22, none at 0 or 31, and core currents from 571.0 to
       641.8 uA. The DAC spans 0.65 to 1.36 of 600 uA in steps of 2.27 to 2.34%.
   * - 7
     - One transient carrying both the trim and the tone needs about 420,000 steps at ngspice's 25 ps
       limit, so 24 runs would take about 32 minutes on 8 cores.
     - medium
     - The trim bench carries the calibration rows and the samples. The whole bench adds the tone at the
       four corners only.
     - With every cell drawn and extracted, one signoff run of signoff/emmol.toml took 591 s for its rows and 131 s for
       its faults on 8 cores; per-bench times are not printed. Before the tone the steps stay coarse, and while it runs ngspice holds them near 19 ps. make tone-steps (whole bench at tt, schematic, outside CI) halves the step to 9.5 ps while the tone runs: the gain moves from 11.34 to 11.43 dB, 0.09 dB, just inside the 0.1 dB that the plan allows, so the bench reads about 0.1 dB low.
   * - 8
     - At ss_hot gm falls about 14% and cap_cmim rises 10% with the Cex code held, losing 2.4 to 2.7 dB of
       S21 and leaving 0.3 to 0.6 dB for extraction.
     - medium
     - S21 designed for 12.5 dB at tt and 9.5 dB at ss_hot, the output match sized with cap at wcs.
     - rf.s21_db at ss_hot is 10.73 dB (signoff run signoff/emmol.toml, drawn cells extracted), and 9.19 dB
       in the allowance view, above the 8 dB limit but 0.31 dB under the plan's 9.5 dB design margin. Board
       values alone recover at most 9.39 dB there (design notes, S21 with the allowance at ss_hot). The 868
       MHz band reads 11.47 and 9.95 dB at ss_hot (rf_868 bench).
   * - 9
     - About 4 fC of comparator kickback into unequal input nodes leaves about 10 mV between them at a
       0.5 ns decision, 3% of a 0.3 V drop.
     - medium
     - Matched cap_cmim of 1 pF or more on both comparator inputs.
     - comparator_trip row (comparator bench, drawn comparator extracted): -0.09% at tt and -0.07% at ss_cold (schematic, before drawing: -0.14% and -0.11%).
   * - 10
     - A supply current read with ngspice's sign passes a lone maximum when small, so a header left on
       after done could pass the sense current row.
     - medium
     - Benches print delivered current as positive, and the trim bench also prints the sense current
       during a trial.
     - tests/test_lna_bench.py checks the delivered-current sign with a known load in both orientations and at half the load. The trim bench prints sense_trial_ua during the third trial (738 uA at tt). The planted logic fault logic_sense_held leaves sense_en high after done and is caught by the logic bench (772 failed checks), ahead of any analog run.
   * - 11
     - NF, S21, S11 and mu bind on extracted transistors, but the rf bench simulates the schematic. A
       schematic NF of 3.2 dB at ss_hot with 1 dB of gate and source wiring would read 3.2 dB and pass.
     - high
     - Each drawn cell gets a configuration of kind analog with DRC, LVS and extraction, and the rf and
       model benches run with the extracted netlists at every corner.
     - Every block is drawn, and each of the nine cells has a configuration of kind analog (DRC, LVS and one bench of the cell alone, all SIGNOFF PASS). emmol.toml simulates every cell from its extracted layout in every bench at every corner, and ind_q10 is given as a model, so signoff judges every row on extracted netlists.
   * - 12
     - M1, MR and MB in separate cells cannot share a centroid. A 2 mV gradient between M1 and MR moves the
       trimmed core current by about 4%, and no extraction, LVS or random mismatch run shows it.
     - medium
     - Draw M1, MR and MB as one common-centroid array of unit fingers in one cell, and check the
       centroids in the layout script.
     - layout/array.py prints the three centroids, (40.600, 26.750) um for M1, MR and MB, and fails beyond a tenth of a unit pitch.
   * - 13
     - A circuit fault planted in a drawn cell's SPICE is never simulated, because the cell runs from its
       layout. A resistor pair patched to three units still trims near 600 uA.
     - high
     - Circuit faults patch blocks that stay schematic. The reference sink in the DAC built from 40 of its
       50 units must fail core_current. Lg at 12.2 nH in lna.sp comes with the model.
     - dac_sink_40 fault, a sizing slip in the DAC's schematic and layout script together (finding 23),
       caught by the faults check in CI at every corner. lg_12n (Lg at 12.2 nH, now the default of the board
       subcircuit lna_board) is caught by the faults check in CI on the extracted cells; on a patched copy at
       tt S11 reads -3.99 dB (finding 24). Before the board subcircuit, run against a copy at every corner
       (schematic): rf.s11_db -3.76, -4.18, -4.39 and -3.35 dB.
   * - 14
     - Capacitance-only extraction shorts every wire, so it cannot see a difference between M1's and MR's
       source wiring, about 1% of current per ohm.
     - high
     - M1's and MR's source exits are mirror images with equal via counts, and the layout script computes
       each source path from squares and vias and fails beyond 0.3 ohm of difference.
     - layout/array.py in every make layout: M1 0.358 ohm, MR 0.349 ohm, difference +0.009 ohm.
   * - 15
     - Magic extracts a device for every finger, so the drawn cells make every whole-circuit run several
       times slower.
     - medium
     - Device count and run time measured before the benches were wired to the drawn cells, dummies with two
       fingers, and the 100-sample replica row on a bench of the array alone.
     - Extracted devices: array 736 (660 active and 76 dummy fingers), core 176, replica 300, bias mirror 36,
       resistor pair 45. At tt one rf run took 3 min 55 s and one trim run 2 min 19 s with all five extracted,
       against 42 s and about 30 s on the schematic. With the model, logic and flow benches added, one run of
       signoff/emmol.toml took 38.7 minutes, so the array, the core and the replica are now simulated from the
       project's own netlists (their schematic units with Magic's wiring capacitance, ``extracted`` in
       signoff/emmol.toml), and one rf run at tt takes 73 s. The design notes compare the two netlists.
   * - 16
     - An overshoot row for one DAC step would measure switch charge, not loop damping.
     - medium
     - The bias loop's phase margin, broken at MB's drain with Tian's probe, sense path on and off.
     - bias_loop_stability row at every corner (bias bench) (signoff run signoff/emmol.toml, drawn cells
       extracted): 90.0, 92.7, 82.1 and 88.6 degrees at tt, ss_hot, ss_cold and ff_cold, unity gain between
       10.6 and 16.3 MHz.
   * - 17
     - A Cex switch tied off cannot fail any row.
     - medium
     - The fault that must move a figure of the model is Lg at 12.2 nH in lna.sp.
     - lg_12n fails s11 at every corner in CI. On a patched copy at tt (rf and model benches, drawn cells
       extracted) the model's S21 reads 10.30 dB against 11.67 dB without it, with the transistors at 10.30
       and 11.66 dB, because the model's deck instantiates the top's board (finding 24).
   * - 18
     - The input match held only with the kit's pre-layout gate allowance. With the drawn cells' MOS at
       pre_layout=0, as Magic writes them, S11 at tt was -8.81 dB against -12.32 dB, because M1's input
       lies between 552 fF (post-layout) and 736 fF (allowance) and the match sat at the upper end.
     - high
     - The project's netlists use pre_layout=0, and the rf bench runs the same netlists again with the
       drawn cells' MOS at pre_layout=1 (emmol/views.py). Ls went from 1.3 to 2.6 nH, which lifts Re(Zin)
       from about 32 to 44 ohm, and Lg from 20 to 22 nH, which centres the input between the views. The
       replica's source resistor follows Ls.
     - Rows nf, s21, s11 and nf_allowance, s21_allowance, s11_allowance in CI (rf bench, every corner)
       (signoff run signoff/emmol.toml, drawn cells extracted). Post-layout: S11 -15.77 / -19.54 / -21.94 /
       -12.95 dB at tt, ss_hot, ss_cold, ff_cold. Allowance: -15.73 / -14.58 / -13.75 / -17.70 dB, S21 9.19
       dB and NF 3.13 dB at ss_hot. On Magic's per-finger netlist at tt, before the DAC and the comparator
       were drawn: NF 2.69 dB, S21 9.91 dB, S11 -13.08 dB (design notes).
   * - 19
     - The search's first decision was not settled. The reference sink's turn-on charge kicks iref when
       sense_en rises and decays with about 0.3 us, and 0.45 step of it was left at the first decision at
       tt.
     - medium
     - The logic waits three cycles after sense_en before the first trial, and done moves to 11.5 us.
     - search_settling row in CI (residue bench, every corner) (signoff run signoff/emmol.toml, drawn cells
       extracted): 0.022, 0.019, 0.013 and 0.046 step at tt, ss_hot, ss_cold and ff_cold, against 0.445 step
       at tt with one settle cycle. At the ff, 85 C, 1.14 V, bcs crossing (outside CI) 0.070 step after the
       DAC's hold was changed (design notes, Search residue at the fast, hot, low-supply crossing).
   * - 20
     - A boost mode at 750 uA would take the replica cascode out of saturation at the hot corners.
     - high
     - Boost only with a switched resistor pair that scales R_a and R_b together, the boost current set by
       the hot corners.
     - None yet. No mode other than the 600 uA one is built.
   * - 21
     - A low-power mode at 300 uA cannot meet the specification's S21 or S11.
     - medium
     - Tabled with its own limits, or not offered. The settling row is in DAC steps so that it holds in
       every mode.
     - None yet. No mode other than the 600 uA one is built.
   * - 22
     - A 2 MHz same-code check does not measure the settling budget, because whether the code changes
       depends on how near the target sits to a DAC threshold.
     - medium
     - A bench prints each decision's residue against the same code held for 5 us, in DAC steps, and a row
       holds it to 0.1 step. The 2 MHz run is kept outside CI.
     - search_settling row (finding 19). make clock-rates at tt: code 17 (599.8 uA) at 2, 1 and 0.5 MHz.
   * - 23
     - dac_sink_40 planted only in the DAC's layout script would become a layout fault that LVS refuses.
     - medium
     - When the DAC is drawn, the patch changes lna_dac.sp and the layout script together.
     - dac_sink_40 drops ten sink units from lna_dac.sp and makes ten sink slots of layout/dac.py dummies, and its build entry redraws the DAC and rebuilds its netlist. On a patched copy the DAC's LVS matches uniquely and trim.core_ua reads 483.2 uA at tt. The faults check in CI catches it at every corner (471.5 to 490.4 uA).
   * - 24
     - The model bench copied the top's network lines (Lg, Ls, Ld, the match inductor, the input DC block)
       word for word into its deck, so a band parameter on Lg would have left it undefined there and made
       the locked model row a check that cannot run, and typing the values into the bench would have kept
       lg_12n from the model.
     - high
     - Lg, Ls, Ld, the match inductor and the frequency of their Q of 10 are one subcircuit, lna_board, with
       the 915 MHz defaults. The top lna and the 868 MHz top lna_868 each instantiate it, and the model's
       deck takes the top's own instance line. lg_12n patches lna_board's default.
     - tests/test_board.py holds the model deck's board equal to the top's, and applies lg_12n to a copy to
       show that it reaches both. lg_12n in CI fails s11 at every corner. On a patched copy at tt (rf and
       model benches, drawn cells extracted) S11 reads -3.99 dB, the transistors' S21 10.30 dB and the
       model's 10.30 dB, against 11.66 and 11.67 dB unpatched.
   * - 25
     - The model has no compression point: its fitted gm3 is expansive (+0.42 to +0.59 A/V^3), and at
       -20 dBm M1 cuts off for part of each cycle.
     - medium
     - Gain against input from -35 to -10 dBm on the transistors at tt, ss_hot and ff_cold, by fixed-step
       transients outside CI.
     - make compression (whole circuit after trim, drawn cells extracted, outside CI, 400 periods a level at
       a fixed step of a two-hundredth of the period): the gain at -20 dBm moves +0.47, +0.47 and +0.59 dB
       at tt, ss_hot and ff_cold, the core current rises 64, 55 and 74%, and the supply power is 1.243,
       1.127 and 1.408 mW. The input 1 dB compression point is -11.7 dBm at tt and -11.5 dBm at ss_hot,
       and lies above -10 dBm at ff_cold. No gain step is proposed, because the gain holds within 1 dB up
       to -12.5 dBm at all three corners.
   * - 26
     - With both bands in one rf run, an 868 MHz failure would void the 915 MHz rows of the same corner, and
       866.5 and 863 MHz were not points of the sweeps.
     - medium
     - The 868 MHz band has its own command bench, rf_868, with its own trim and sweeps in 0.5 MHz steps.
     - rf_868 rows at every corner in both views (signoff run signoff/emmol.toml, drawn cells extracted): NF at most 2.77 dB (3.04 in the allowance view), S21 at least
       11.47 dB (9.95), S11 at most -14.01 dB (-13.81), mu 1.0004, every corner with its own trim. rf is
       unchanged (S21 11.66 dB at tt). tests/test_bench_sweeps.py finds 863, 866.5 and 870 MHz in the
       band's sweeps.
   * - 27
     - The block run gave three of the nine admittances (Y11, Y21, Y22), and the fit took Ct from the whole
       of 1/Y11, which would count a gate capacitance to ground twice.
     - low
     - A source-driven run and every terminal's current in each, and Ct from the gate-to-source branch alone.
       The gate's capacitance to ground comes from the gate's row sum less its coupling into the cascode
       node, because the column sum that the reading proposed is dominated by the channel current lost at
       the cascode node (-317 fF at tt).
     - tests/test_model_fit.py fits a known-answer core with known gate-bulk, source-bulk and drain-gate
       capacitances and lags, also with those values swapped, and refuses a missing terminal current and 12
       garbled matrices. Project rows at every corner (signoff run signoff/emmol.toml, drawn cells extracted): the model's S21 within 0.006 dB of the
       transistors' (limit 0.25 dB) and its S11 at 915 MHz within 0.004 (limit 0.05).
   * - 28
     - On a machine whose python3 is the system's (3.13), make test stopped at its first step, because pip
       refuses to install into it (externally-managed-environment).
     - medium
     - make installs NumPy, pytest, KLayout's module and matplotlib into build/venv and puts its bin first on
       PATH for every Python command, signoff's command benches included. .ci/run installs python3 and its
       venv module from Debian's packages.
     - A fresh clone beside the project with only the system's python3 (3.13) and the tools on PATH ran
       make and then .ci/run, whose make test made build/venv and ran pytest there (200 passed, 3
       xfailed) and every signoff configuration.
   * - 29
     - Runs found Magic's per-finger figures older than Ls at 2.6 nH, and a high trim when iref settles late.
     - medium
     - Present figures; en after iref settles.
     - rf on Magic's netlist at tt (datasheet); no bench puts capacitance on iref.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the corners that cross the specification's ranges
(make crossings, drawn cells extracted, Lg 20 nH, Cex code 2). The crossing corners are ss_cold, ff_hot_low
(ff, 1.14 V, 85 C, bcs passives), ss_hot_bcs (ss, 1.14 V, 85 C, bcs passives) and ff_cold_wcs (ff, 1.26 V,
-20 C, wcs passives).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - rf.nf_db
     - 2.42
     - 3.31
     - 3.28
     - 2.41
   * - rf.s21_db
     - 11.31
     - 9.42
     - 9.77
     - 11.00
   * - rf.s11_db
     - -12.63
     - -12.37
     - -12.64
     - -12.50
   * - rf.mu_min
     - 1.0004
     - 1.0004
     - 1.0004
     - 1.0004
   * - bias.phase_margin_deg
     - 85.1
     - 111.4
     - 98.2
     - 86.5
   * - trim.core_ua
     - 591.6
     - 606.9
     - 595.2
     - 604.4
   * - trim.sense_ua
     - 0.008
     - 0.431
     - 0.024
     - 0.247
   * - trim.power_mw
     - 0.736
     - 0.755
     - 0.740
     - 0.831
   * - replica.ratio_pct
     - -0.14
     - +0.05
     - -0.51
     - +0.25
   * - comparator.trip_error_pct
     - -0.07
     - -0.12
     - -0.12
     - -0.12

Every block works at every crossing and every row holds, except replica_systematic at ss_hot_bcs (-0.508%
against +-0.5%), which is listed in signoff/pending. The same run on the schematic before the drawn cells and
the retune gave -0.508% there as well, and met every other row.

After the input match was moved to Ls 2.6 nH and Lg 22 nH, the rf, trim, replica and residue benches were
run again at the three crossings outside the CI corners (``signoff sim`` of each bench at each crossing,
drawn cells in the project's netlists). The comparator and bias benches were not rerun.

============================  ===============  ===============  ===============
figure                        ff_hot_low       ss_hot_bcs       ff_cold_wcs
============================  ===============  ===============  ===============
rf.nf_db / nf_allowance_db    2.85 / 3.07      2.83 / 3.04      1.98 / 2.21
rf.s21_db / s21_allowance_db  10.02 / 9.06     10.29 / 9.40     12.18 / 10.61
rf.s11_db / s11_allowance_db  -12.39 / -17.39  -12.21 / -19.03  -22.66 / -12.96
trim.core_ua                  600.7            588.8            610.0
trim.sense_ua                 0.434            0.024            0.249
replica.ratio_pct             +0.06            -0.47            +0.49
residue.residue_steps         0.115            0.011            0.039
============================  ===============  ===============  ===============

Every row holds at these crossings except search_settling at ff_hot_low, where the first decision is
0.115 step from its settled value. It is listed in signoff/pending. replica_systematic now holds at
ss_hot_bcs, with about 0.03% to spare.

With every cell drawn (the DAC, the comparator, the output match and the DC block too), ``make crossings``
and the residue bench at the three crossings outside the CI corners were run again (``signoff sim`` of a
configuration that includes signoff/emmol.toml and adds the crossings, outside CI).

============================  ===============  ===============  ===============  ===============
figure                        ss_cold          ff_hot_low       ss_hot_bcs       ff_cold_wcs
============================  ===============  ===============  ===============  ===============
rf.nf_db / nf_allowance_db    1.99 / 2.21      2.86 / 3.08      2.84 / 3.05      1.98 / 2.20
rf.s21_db / s21_allowance_db  12.39 / 10.89    10.03 / 9.09     10.31 / 9.43     12.16 / 10.59
rf.s11_db / s11_allowance_db  -21.94 / -13.75  -12.08 / -17.99  -11.90 / -19.74  -21.96 / -13.38
rf.mu_min                     1.0004           1.0004           1.0004           1.0004
bias.phase_margin_deg         82.1             110.2            99.0             83.6
trim.core_ua                  596.5            600.7            588.8            610.0
trim.sense_ua                 -0.003           0.412            0.009            0.234
trim.power_mw                 0.743            0.748            0.733            0.840
replica.ratio_pct             +0.12            +0.06            -0.47            +0.49
comparator.trip_error_pct     -0.07            -0.12            -0.08            -0.08
residue.residue_steps         (CI corner)      0.100            0.016            0.053
============================  ===============  ===============  ===============  ===============

Every row holds except search_settling at ff_hot_low, 0.1004 step against 0.1, which was listed in
signoff/pending. S11 at ss_hot_bcs, -11.90 dB, has the least margin of the RF rows at the crossings.

The DAC's hold capacitor was then doubled to 4 pF against its step unit's gate current, with wider track
switches (design notes, Search residue at the fast, hot, low-supply crossing). The residue bench at the
crossings (outside CI, drawn cells extracted) now reads 0.070 step at ff_hot_low, 0.014 at ss_hot_bcs and
0.038 at ff_cold_wcs, so every row of this table holds. The other benches were not rerun at the crossings
after that change, which moves only the held reference.


Core model against the transistors
----------------------------------

The model bench fits the core model at each corner to the core's whole admittance matrix and compares it
with the transistors in the same run. At tt (``signoff run signoff/emmol.toml``, drawn cells extracted) it
gives:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - Model
     - Transistors
     - Run
   * - S21 at 915 MHz
     - 11.67 dB
     - 11.66 dB
     - model bench, the transistors' S21 from the same run
   * - S11 at 915 MHz
     - -18.29 dB
     - -18.39 dB
     - model bench, 0.0035 apart as complex reflection coefficients
   * - S11, worst from 902 to 928 MHz
     - -15.67 dB
     - -15.77 dB
     - model bench
   * - NF at 915 MHz
     - 2.32 dB
     - 2.36 dB
     - model bench and rf bench
   * - IIP3, tones at 910 and 920 MHz
     - -11.38 dBm (IM3 slope 17.88 dB)
     - -10.72 dBm (IM3 slope 17.72 dB)
     - model bench; make two-tone for the transistors

At the other corners the model's S21 lies within 0.006 dB and its S11 at 915 MHz within 0.004 of the
transistors' (the project rows). With Lg at 12.2 nH (the lg_12n fault, model bench at tt on a patched copy)
the model's S21 falls to 10.30 dB with the transistors' at 10.30 dB, and the model's worst S11 rises to
-3.98 dB.

The transistors' two-tone (make two-tone, outside CI, drawn cells extracted, code 17) is the model bench's
run on the whole circuit at its trimmed code, started from the settled bias, with the same tones, levels,
step and window. Its IM3 rises 17.72 dB for 6 dB of input, inside the 18 +- 1 dB that the bench requires,
and the model's IIP3 lies 0.66 dB below the transistors'. The model has no square term, which also makes
IM3 through Ls, but no run here separates that share from the rest of the difference.
