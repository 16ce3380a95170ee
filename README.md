# Emmol

Emmol is a sub-milliwatt 915 MHz low-noise amplifier for the receive path of an IEEE 802.15.4 sub-GHz
radio, built on IHP SG13G2 with sg13_lv MOS at 1.2 V. The RF path is an inductively degenerated cascode
whose input device carries an extra gate-source capacitor Cex, a cap_cmim bank. Cex is what makes power-constrained
simultaneous noise and input matching (PCSNIM) possible: the core current is fixed first at 600 uA, and
Cex, Lg and Ls then place Zopt and Zin near 50 ohm at that one current.

The core current is trimmed at start-up. A 5-bit current DAC feeds the bias mirror that sets M1's gate, and a
successive-approximation search compares a full-size replica of M1 against ten times the bench reference
current through a matched rppd pair (R_b = 6 R_a) with a StrongARM comparator. The loop ends with the core
current at 60 times the reference current, whatever the process and temperature. After the done flag the
replica, the reference sink and the comparator are off.

```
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
```

## Results

The input array, the core, the replica, the bias mirror and the resistor pair are drawn (layout/), and every
bench simulates them from their extracted layouts (capacitance only). The DAC, the comparator and the output
match are not drawn and run from their schematics, and Lg, Ls, Ld and the match inductor are lumped models
with a Q of 10 at 915 MHz. signoff prints these rows as met on the schematic, because some of the blocks in
each run are schematics. The figures below are from `signoff run signoff/emmol.toml`, with the trimmed code
found by each bench (code 16 or 17 at every corner).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
| --- | --- | --- | --- | --- | --- | --- |
| NF at 915 MHz, 290 K source | at most 4.0 dB | 2.78 | 3.35 | 2.42 | 2.37 | rf |
| S21 at 915 MHz | at least 8 dB | 10.86 | 9.29 | 11.31 | 11.47 | rf |
| S11, worst from 902 to 928 MHz | at most -10 dB | -13.09 | -13.57 | -12.63 | -12.10 | rf |
| stability factor mu, least from 0.1 to 10 GHz | above 1 | 1.0004 | 1.0004 | 1.0004 | 1.0004 | rf |
| mu, least from 0.5 to 2 GHz | | 1.015 | 1.015 | 1.014 | 1.016 | rf |
| core current after trim | 552 to 648 uA | 593.7 | 596.1 | 591.6 | 603.7 | trim |
| done after enable | at most 20 us | 9.50 | 9.50 | 9.50 | 9.50 | trim |
| sense current after done | below 1 uA | 0.070 | 0.023 | 0.008 | 0.247 | trim |
| total supply power after done | at most 1.6 mW | 0.777 | | | | trim |
| gain of a 915 MHz tone after done | at least 8 dB | 10.59 | 9.11 | 11.12 | 11.48 | whole |
| core current after a 20 us supply ramp | 552 to 648 uA | 593.7 | 596.0 | 591.6 | 603.7 | startup |
| bias loop phase margin, sense path on and off | at least 45 deg | 91.0 | 93.9 | 85.1 | 89.4 | bias |
| NF less the fitted NFmin (stretch) | at most 0.3 dB | 0.10 | | | | noisefit |

mu's least value over 0.1 to 10 GHz lies at 10 GHz at every corner, where it is 1/abs(S22) of the output
match. The 20-sample mismatch run of the trim bench at tt gives core currents from 584.4 to 619.3 uA, with a
sigma of 9.8 uA. Over 100 samples of the array bench at tt, M1 against the replica spreads by a sigma of
1.46% (1.61% with the array's schematic). The noise-parameter fit at tt gives an NFmin of 2.68 dB at
Zopt = 70.4 + j11.3 ohm and Rn = 20.3 ohm. Rows that are not met or not built yet are listed in
signoff/pending, with their reasons.

![Input array layout](doc/lna_input_array.png)

The input array holds M1's and the replica's 32 units each, interleaved about one centroid, with MB's two
units at that centroid and a ring of dummies. The layout script checks that the three centroids agree and
that M1's and the replica's source paths differ by less than 0.3 ohm (0.358 and 0.349 ohm).

## Ports

| pin | direction | function |
| --- | --- | --- |
| rfin | in | 50 ohm RF input, DC blocked on chip |
| rfout | out | 50 ohm RF output from the L-match, DC blocked on chip |
| iref | in | bench reference current, 10 uA into the pin |
| clk | in | 1 MHz bench clock, to the logic and the comparator |
| en | in | enable; low holds the logic in reset with the sense path off |
| cex0, cex1, cex2 | in | static Cex code, 2 (cex1 high) at every corner |
| done | out | calibration done; the sense path is off while it is high |
| vdd_rf | supply | core current through Ld |
| vdd | supply | DAC, bias mirror, input inverters |
| vdd_cal | supply | rppd pair, replica and comparator; its current is the sense current |
| vss | ground | one substrate ground |

The analog top `lna` (spice/lna.sp) also has code0 to code4, sense_en and cmp as pins toward the logic.
rtl/sar_cal.sv holds the logic, and spice/sar_cal_cosim.sp runs it inside ngspice through d_cosim and Icarus.

## Start-up sequence

After en rises, the logic synchronises it over two clock edges and then turns the sense path on. One cycle
later the search starts with the most significant bit. The logic changes the code on a rising edge, the
comparator decides on the following falling edge, and the logic reads that decision on the next rising edge.
After the fifth decision the sense path is turned off, and done rises one cycle later, once the bias loop has
settled. Done rises 9.5 us after en. While sense_en is low, the DAC adds half a step, so the held current is
centred on the target rather than up to one step below it.

## Tools

The project needs these tools on PATH: ngspice 45 with the d_cosim code model and its Icarus shim, Icarus
Verilog, Yosys with read_slang, KLayout with its Python module, Magic and Netgen (run by signoff), Python 3.11
with NumPy and pytest, GNU make, and IHP SG13G2 under
`$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command of this workplace. Its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | compiles the logic and runs the whole bench at tt (trim, then a 915 MHz tone), printing its table |
| `make test` | runs pytest, draws the cells, then `signoff run` on each configuration in signoff/ |
| `make rtl` | compiles rtl/ for d_cosim into build/rtl/ |
| `make layout` | draws the five leaf cells into build/gds/ with the kit's PCells (`CELLS=...` for some) |
| `make synth` | synthesises rtl/sar_cal.sv with Yosys as a check |
| `make target-steps` | outside CI: the trim bench at tt with its target raised across one DAC step in fifths, printing the trim residue |
| `make tone-steps` | outside CI: the whole bench at tt against a run with half its time step while the tone runs |
| `make crossings` | outside CI: the comparator, replica, bias, trim and rf benches at the crossing corners |
| `make trim-codes` | outside CI: the trim bench over 100 mismatch samples at tt, printing the trimmed codes |
| `signoff sim signoff/emmol.toml BENCH --corner tt` | runs one bench at one corner while designing |

`.ci/run` installs what the checks use, runs `make test` and prints signoff/pending.

## Benches

| bench | kind | what it does | figures |
| --- | --- | --- | --- |
| rf | command | trim search by settled transients with the code pins driven, then S-parameters and noise at the trimmed code with the sense path off | nf_db, s21_db, s11_db (worst from 902 to 928 MHz), mu_min (0.1 to 10 GHz) |
| trim | deck | the whole circuit with its logic, from enable to 1 us after done | done_us, core_ua, sense_ua, sense_trial_ua, power_mw |
| whole | deck | the same, then 100 cycles of a -40 dBm tone at 915 MHz | gain_db |
| noisefit | command | NF at ten source impedances at 915 MHz, fitted by emmol/noisefit.py | nfmin_db, nf_gap_db, zopt_re, zopt_im, rn_ohm |
| replica | command | M1 against its replica at code 16 with the sense path on, currents read at the supplies | ratio_pct, drain_mv |
| array | deck | the input array alone, MB as a diode, M1 and the replica at equal drain voltage | ratio_pct |
| bias | deck | the analog top at code 16 with Tian's probe in MB's drain wire, sense path off and on | phase_margin_deg, unity_off_mhz, unity_on_mhz |
| startup | deck | the whole circuit with its logic, supplies and iref ramped from zero over 20 us, en 5 us later | core_ua, done_us |
| rules | command | layout/rules.py on every drawn cell: LU.b and the spacing beside wide metal | lu_b_violations, wide_spacing_violations |
| comparator | deck | the comparator through the real resistor pair, with the replica current ramped across the balance | trip_error_pct |

NF is referred to a 290 K source at every corner: the source resistor is held at 16.85 C and the 50 ohm load
is noiseless. Supply currents are printed as delivered current, positive out of the supply.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the top lna.sp |
| layout/ | the drawing script of the five drawn cells, the rule script and the picture script |
| faults/ | planted faults, each a patch that signoff applies to a copy |
| rtl/ | the calibration logic and its co-simulation wrapper |
| benches/ | the benches that signoff runs |
| emmol/ | Python product code: the noise-parameter fit and the shared steps of the command benches |
| tests/ | pytest tests; tests/cases/ holds the inputs that the project writes |
| signoff/ | emmol.toml for the whole circuit, one configuration for each drawn cell (its DRC, LVS and own bench), the locked limits and the pending list |
| doc/ | the design review and the design notes |
