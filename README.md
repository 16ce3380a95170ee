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

Every figure below is from the schematic (no block is drawn yet), from the bench named, with the trimmed
code found by that bench. At tt the rf bench, which decides from the static balance, settles on code 17,
while the trim bench, whose comparator trips 0.14% early, settles on code 16. Lg, Ls, Ld and the match inductor are lumped models with a Q of 10 at 915 MHz.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
| --- | --- | --- | --- | --- | --- | --- |
| NF at 915 MHz, 290 K source | at most 4.0 dB | 2.65 | 3.16 | 2.34 | 2.27 | rf |
| S21 at 915 MHz | at least 8 dB | 11.57 | 10.26 | 12.03 | 11.97 | rf |
| S11, worst from 902 to 928 MHz | at most -10 dB | -14.06 | -13.66 | -12.71 | -13.61 | rf |
| stability factor mu, least from 0.1 to 10 GHz | above 1 | 1.0004 | 1.0004 | 1.0004 | 1.0004 | rf |
| core current after trim | 552 to 648 uA | 593.7 | 596.0 | 591.6 | 603.7 | trim |
| done after enable | at most 20 us | 9.50 | 9.50 | 9.50 | 9.50 | trim |
| sense current after done | below 1 uA | 0.070 | 0.024 | 0.008 | 0.250 | trim |
| total supply power after done | at most 1.6 mW | 0.777 | | | | trim |
| gain of a 915 MHz tone after done | at least 8 dB | 11.34 | 10.09 | 11.84 | 11.99 | whole |
| NF less the fitted NFmin (stretch) | at most 0.3 dB | 0.155 | | | | noisefit |

The 20-sample mismatch run of the trim bench at tt gives core currents from 577.9 to 620.7 uA, with a sigma of 13.7 uA. The noise-parameter fit at tt gives
an NFmin of 2.50 dB at Zopt = 80.5 + j7.9 ohm and Rn = 21.2 ohm, so the NF at 50 ohm lies 0.15 dB above NFmin. Rows that are not met or not built yet are listed in signoff/pending, with their reasons.

## Ports

| pin | direction | function |
| --- | --- | --- |
| rfin | in | 50 ohm RF input, DC blocked on chip |
| rfout | out | 50 ohm RF output from the L-match, DC blocked on chip |
| iref | in | bench reference current, 10 uA into the pin |
| clk | in | 1 MHz bench clock, to the logic and the comparator |
| en | in | enable; low holds the logic in reset with the sense path off |
| cex0, cex1, cex2 | in | static Cex code, 4 (cex2 high) at every corner |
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
Verilog, Yosys with read_slang, Python 3.11 with NumPy and pytest, GNU make, and IHP SG13G2 under
`$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command of this workplace. Its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | compiles the logic and runs the whole bench at tt (trim, then a 915 MHz tone), printing its table |
| `make test` | runs pytest, then `signoff run` on each configuration in signoff/ |
| `make rtl` | compiles rtl/ for d_cosim into build/rtl/ |
| `make synth` | synthesises rtl/sar_cal.sv with Yosys as a check |
| `make target-steps` | outside CI: the trim bench at tt with its target raised across one DAC step in fifths, printing the trim residue |
| `make tone-steps` | outside CI: the whole bench at tt against a run with half its time step while the tone runs |
| `signoff sim signoff/emmol.toml BENCH --corner tt` | runs one bench at one corner while designing |

`.ci/run` installs what the checks use, runs `make test` and prints signoff/pending.

## Benches

| bench | kind | what it does | figures |
| --- | --- | --- | --- |
| rf | command | trim search by settled transients with the code pins driven, then S-parameters and noise at the trimmed code with the sense path off | nf_db, s21_db, s11_db (worst from 902 to 928 MHz), mu_min (0.1 to 10 GHz) |
| trim | deck | the whole circuit with its logic, from enable to 1 us after done | done_us, core_ua, sense_ua, sense_trial_ua, power_mw |
| whole | deck | the same, then 100 cycles of a -40 dBm tone at 915 MHz | gain_db |
| noisefit | command | NF at ten source impedances at 915 MHz, fitted by emmol/noisefit.py | nfmin_db, nf_gap_db, zopt_re, zopt_im, rn_ohm |
| replica | command | M1 against its replica at code 16 with the sense path on | ratio_pct, drain_mv |
| comparator | deck | the comparator through the real resistor pair, with the replica current ramped across the balance | trip_error_pct |

NF is referred to a 290 K source at every corner: the source resistor is held at 16.85 C and the 50 ohm load
is noiseless. Supply currents are printed as delivered current, positive out of the supply.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the top lna.sp |
| rtl/ | the calibration logic and its co-simulation wrapper |
| benches/ | the benches that signoff runs |
| emmol/ | Python product code: the noise-parameter fit and the shared steps of the command benches |
| tests/ | pytest tests; tests/cases/ holds the inputs that the project writes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
