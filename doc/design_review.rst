Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that they worked through by hand. The
plan was then fixed, and no requirement was eased. The last column names the test or run that now covers
the case, and says where none has been run yet.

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
     - replica_mismatch row in CI (replica bench, 100 fixed-seed samples at tt, schematic): sigma of I(M1)/I(MR) - 1 is 1.81%. The locked 20-sample core_current_mismatch row (trim bench, tt, schematic): 577.9 to 620.7 uA.
   * - 2
     - rfout had a DC path to vdd_rf through Ld and the series match inductor: about 14 mA into a 50 ohm
       load, and about 17 mW at tt, while the S-parameter rows still looked right.
     - high
     - A series cap_cmim DC block at rfout, absorbed into the match.
     - rf bench at every corner prints the settled vdd_rf current, M1's summed drain current and V(rfout): 606.88 uA, 606.88 uA and 0.0 mV at tt (schematic). trim.core_ua at every corner is 591.6 to 603.7 uA.
   * - 3
     - Ct near 1 pF is no PCSNIM point at Cgs = 0.2 pF: Re(Zopt) is about 15 ohm, and moving Ct to
       0.52 pF needs 58 nH of Lg + Ls whose loss alone costs F - 1 = 0.67.
     - medium
     - Ct is set from Re(Zopt) = 50 ohm less Lg's loss at the chosen Cgs.
     - noisefit bench at tt (schematic): Zopt = 80.5 + j7.9 ohm, NFmin 2.50 dB, NF at 50 ohm 0.15 dB above it, so the stretch row is met. Re(Zopt) stays outside 50 +- 10 ohm, because pulling it there costs about 1.5 dB of S21 (design notes, Noise match). rf.nf_db at ss_hot is 3.16 dB (schematic).
   * - 4
     - The replica missed M1's source drop (1.1 mV across Ls's series resistance, 1.8% of current) and
       the 0.3 V drain-voltage difference behind a cascode gain of 10 (3 to 6% at ss_cold).
     - medium
     - A source resistor in MR matched to Ls's DC resistance. M2 and MRC long enough for a cascode gain of
       30 or more. The systematic residue is budgeted at 0.5%.
     - replica_systematic row at every corner (replica bench, schematic): -0.10, +0.46, -0.34 and -0.55% at tt, ss_hot, ss_cold and ff_cold, drains within 3.2 mV. ff_cold stands in signoff/pending. The rf bench prints replica_error_pct and drain_difference_mv at the trimmed code (-0.06% and -0.5 mV at tt).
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
     - trim bench at every corner and over 20 seeds prints the trimmed code: 16 or 17 at the corners and 13 to 21 over the samples, none at 0 or 31 (schematic). The DAC spans 0.65 to 1.36 of 600 uA in steps of 2.27 to 2.34%. No 100-seed run of the trimmed code has been made.
   * - 7
     - One transient carrying both the trim and the tone needs about 420,000 steps at ngspice's 25 ps
       limit, so 24 runs would take about 32 minutes on 8 cores.
     - medium
     - The trim bench carries the calibration rows and the samples. The whole bench adds the tone at the
       four corners only.
     - CI prints the spec check's wall time (333 s for all benches on 8 cores); per-bench times are not printed. Before the tone the steps stay coarse, and while it runs ngspice holds them near 19 ps. make tone-steps (whole bench at tt, schematic, outside CI) halves the step to 9.5 ps while the tone runs: the gain moves from 11.34 to 11.43 dB, 0.09 dB, just inside the 0.1 dB that the plan allows, so the bench reads about 0.1 dB low.
   * - 8
     - At ss_hot gm falls about 14% and cap_cmim rises 10% with the Cex code held, losing 2.4 to 2.7 dB of
       S21 and leaving 0.3 to 0.6 dB for extraction.
     - medium
     - S21 designed for 12.5 dB at tt and 9.5 dB at ss_hot, the output match sized with cap at wcs.
     - rf.s21_db at ss_hot is 10.26 dB on the schematic. The extracted figure waits for the drawn cells.
   * - 9
     - About 4 fC of comparator kickback into unequal input nodes leaves about 10 mV between them at a
       0.5 ns decision, 3% of a 0.3 V drop.
     - medium
     - Matched cap_cmim of 1 pF or more on both comparator inputs.
     - comparator_trip row (comparator bench, schematic): -0.14% at tt and -0.11% at ss_cold.
   * - 10
     - A supply current read with ngspice's sign passes a lone maximum when small, so a header left on
       after done could pass the sense current row.
     - medium
     - Benches print delivered current as positive, and the trim bench also prints the sense current
       during a trial.
     - tests/test_lna_bench.py checks the delivered-current sign with a known load in both orientations and at half the load. The trim bench prints sense_trial_ua during the third trial (738 uA at tt). The planted logic fault that holds sense_en high is not written yet.
   * - 11
     - NF, S21, S11 and mu bind on extracted transistors, but the rf bench simulates the schematic. A
       schematic NF of 3.2 dB at ss_hot with 1 dB of gate and source wiring would read 3.2 dB and pass.
     - high
     - Each drawn cell gets a configuration of kind analog with DRC, LVS and extraction, and the rf and
       model benches run with the extracted netlists at every corner.
     - Not built yet. The drawn cells and the extracted runs stand in signoff/pending.
   * - 12
     - M1, MR and MB in separate cells cannot share a centroid. A 2 mV gradient between M1 and MR moves the
       trimmed core current by about 4%, and no extraction, LVS or random mismatch run shows it.
     - medium
     - Draw M1, MR and MB as one common-centroid array of unit fingers in one cell, and check the
       centroids in the layout script.
     - Not built yet. The layout item in signoff/pending carries this rule.
