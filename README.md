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

The figures below follow the datasheet (doc/datasheet.rst), which also gives the noise parameters, the
fitted model at every corner and the plots. They are from `signoff run signoff/emmol.toml`. Every block of
the circuit is drawn (layout/) and every transistor run simulates the extracted layouts, capacitance only,
so signoff judges each row on extracted netlists. The bias mirror, the resistor pair, the comparator, the
output match and the input DC block run from Magic's extraction, and the input array, the core, the replica
and the DAC from their schematic unit devices with the capacitance of their extraction
(scripts/wired_netlist.py). Every MOS is at the kit's post-layout setting (pre_layout=0), as Magic writes it.
Lg, Ls, Ld and the match inductor are the board network, one subcircuit (spice/lna_board.sp) of lumped
inductors with a Q of 10 at the band's centre (spice/ind_q10.sp), given to signoff as models, as the kit's own
devices are. Its defaults are the 915 MHz board. The top lna_868 runs the same die on the 863 to 870 MHz
board with its own Cex code, and the rf_868 bench gives its rows (datasheet, Bands). signoff's table now marks each row met on the configured
netlists, where it marked the rows met on the schematic while the DAC, the comparator and the output match
were schematics.

The post-layout view leaves the gate's coupling to its contacts and straps to the extraction, of which Magic
finds only a part, so the drawn input device's real gate capacitance lies between that view and the same
netlists with the kit's pre-layout allowance kept (pre_layout=1). The rf bench runs both, and every RF row
holds in both. Rows marked "allowance" are the second view. The allowance view is the project's netlists at
pre_layout=1, never Magic's per-finger netlist, which already holds more gate capacitance than the
allowance view (datasheet, What is not covered).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
| --- | --- | --- | --- | --- | --- | --- |
| NF at 915 MHz, 290 K source (dB) | at most 4.0 | 2.36 | 2.83 | 1.99 | 1.97 | rf |
| NF at 915 MHz, allowance (dB) | at most 4.0 | 2.57 | 3.13 | 2.21 | 2.12 | rf |
| S21 at 915 MHz (dB) | at least 8 | 11.66 | 10.73 | 12.39 | 11.83 | rf |
| S21 at 915 MHz, allowance (dB) | at least 8 | 10.43 | 9.19 | 10.89 | 10.97 | rf |
| S11, worst from 902 to 928 MHz (dB) | at most -10 | -15.77 | -19.54 | -21.94 | -12.95 | rf |
| S11, worst from 902 to 928 MHz, allowance (dB) | at most -10 | -15.73 | -14.58 | -13.75 | -17.70 | rf |
| stability factor mu, least from 0.1 to 10 GHz | above 1 | 1.0004 | 1.0004 | 1.0004 | 1.0004 | rf |
| core current after trim (uA) | 552 to 648 | 599.8 | 602.3 | 596.4 | 609.3 | trim |
| done after enable (us) | at most 20 | 11.50 | 11.50 | 11.50 | 11.50 | trim |
| sense current after done (uA) | below 1 | 0.061 | 0.008 | -0.004 | 0.237 | trim |
| total supply power after done (mW) | at most 1.6 | 0.786 | | | | trim |
| gain of a 915 MHz tone after done (dB) | at least 8 | 11.62 | 10.58 | 12.22 | 11.89 | whole |
| core current after a 20 us supply ramp (uA) | 552 to 648 | 599.8 | 602.3 | 596.4 | 609.3 | startup |
| bias loop phase margin, sense path on and off (deg) | at least 45 | 90.0 | 92.7 | 82.1 | 88.6 | bias |
| largest search residue (DAC steps) | at most 0.1 | 0.022 | 0.019 | 0.013 | 0.046 | residue |
| M1 against the replica, sense path on (%) | within 0.5 | +0.03 | +0.42 | +0.12 | -0.29 | replica |
| model S21 less the transistors' S21 (dB) | at most 0.5 at tt, 0.25 at every corner | 0.004 | 0.005 | 0.005 | 0.002 | model |
| model S11 at 915 MHz less the transistors', magnitude | at most 0.05 | 0.0035 | 0.0032 | 0.0030 | 0.0037 | model |
| model IIP3 (dBm, stretch) | at least -15 | -11.38 | -10.71 | -9.88 | -11.59 | model |
| comparator trip point against the balance (%) | within 0.7 at tt and ss_cold | -0.09 | | -0.07 | | comparator |
| NF at 866.5 MHz, 868 MHz board (dB) | at most 4.0 | 2.33 | 2.77 | 1.96 | 1.97 | rf_868 |
| NF at 866.5 MHz, 868 MHz board, allowance (dB) | at most 4.0 | 2.52 | 3.04 | 2.15 | 2.09 | rf_868 |
| S21 at 866.5 MHz, 868 MHz board (dB) | at least 8 | 12.06 | 11.47 | 13.12 | 11.96 | rf_868 |
| S21 at 866.5 MHz, 868 MHz board, allowance (dB) | at least 8 | 10.89 | 9.95 | 11.64 | 11.16 | rf_868 |
| S11, worst from 863 to 870 MHz (dB) | at most -10 | -17.60 | -23.00 | -26.75 | -14.01 | rf_868 |
| S11, worst from 863 to 870 MHz, allowance (dB) | at most -10 | -16.11 | -14.73 | -13.81 | -18.72 | rf_868 |
| stability factor mu, 868 MHz board, both views | above 1 | 1.0004 | 1.0004 | 1.0004 | 1.0004 | rf_868 |
| NF less the fitted NFmin (dB, stretch) | at most 0.3 | 0.27 | | | | noisefit |

The 20-sample mismatch run of the trim bench at tt gives core currents from 584.2 to 628.4 uA. Over 100
samples of the array bench at tt, M1 against the replica spreads by a sigma of 1.61%. The noise-parameter
fit at tt gives an NFmin of 2.09 dB at Zopt = 88.2 + j21.2 ohm and Rn = 22.1 ohm. The logic bench reports
no failed check and no unknown output, and the routed logic has 48.9 ns of setup slack and 0.10 ns of hold
slack at the slow and fast corners with a 5% derate, with no route violation. The core model takes the
core's whole admittance matrix at 915 MHz, and its S21 and S11 agree with the transistors' at every corner. Rows that are not met are listed in
signoff/pending, with their reasons.

![The drawn cells](doc/layout.png)

The input array holds M1's and the replica's 32 units each, interleaved about one centroid, with MB's two
units at that centroid and a ring of dummies. The layout script checks that the three centroids agree and
that M1's and the replica's source paths differ by less than 0.3 ohm (0.358 and 0.349 ohm). The DAC draws
its reference diode and its 10 x iref sink as one array of the same long unit about one centroid, and its
code sources as a second array of the PMOS unit about the reference diode's centroid. The comparator's
input pair is split and cross-coupled about one centroid, and its input capacitors and latch halves are
mirror images. Each script prints these centroids and fails beyond a tenth of a unit pitch.

## Blocks

| block | file | drawn |
| --- | --- | --- |
| matched array (M1, MR, MB) | spice/lna_input_array.sp | yes |
| core (M2, Cex bank) | spice/lna_core.sp | yes |
| bias mirror | spice/lna_bias_mirror.sp | yes |
| replica | spice/lna_replica.sp | yes |
| rppd pair | spice/lna_rppd_pair.sp | yes |
| current DAC | spice/lna_dac.sp | yes |
| comparator | spice/lna_comparator.sp | yes |
| output match capacitors | spice/lna_output_match.sp | yes |
| input DC block | spice/lna_dc_block.sp | yes |
| board network: Lg, Ls, Ld and the match inductor | spice/lna_board.sp (ind_q10 from spice/ind_q10.sp), instanced by each top in spice/lna.sp and by the model bench | no, lumped with a Q of 10 |
| tops lna (915 MHz board) and lna_868 (868 MHz board) | spice/lna.sp | no, wiring and estimated loads between cells |
| calibration logic | rtl/sar_cal.sv | placed and routed by the flow |

## Ports

| pin | direction | function |
| --- | --- | --- |
| rfin | in | 50 ohm RF input, DC blocked on chip |
| rfout | out | 50 ohm RF output from the L-match, DC blocked on chip |
| iref | in | bench reference current, 10 uA into the pin |
| clk | in | 1 MHz bench clock, to the logic and the comparator |
| en | in | enable; low holds the logic in reset with the sense path off |
| cex0, cex1, cex2 | in | static Cex code, held at every corner: 2 (cex1 high) on the 915 MHz board, 1 (cex0 high) on the 868 MHz board; spice/cex_code.sp sets both |
| done | out | calibration done; the sense path is off while it is high |
| vdd_rf | supply | core current through Ld |
| vdd | supply | DAC, bias mirror, input inverters |
| vdd_cal | supply | rppd pair, replica and comparator; its current is the sense current |
| vss | ground | one substrate ground |

The analog top `lna` (spice/lna.sp) also has code0 to code4, sense_en and cmp as pins toward the logic.
rtl/sar_cal.sv holds the logic, and spice/sar_cal_cosim.sp runs it inside ngspice through d_cosim and Icarus.

## Start-up sequence

Bring up the supplies and iref with en low, then raise en, and raise it only once iref has settled at the
pin. Every bench drives iref with no capacitance beyond the pin's own. Capacitance on the pin, such as a
bench cable's, is charged by the reference current alone, and the DAC holds its step reference from the
moment the sense path turns on, two clock edges after en, so a search that starts before the pin has
settled trims the core current high.

After en rises, the logic synchronises it over two clock edges and then turns the sense path on. The search
starts three cycles later with the most significant bit, once the reference sink's turn-on kick on iref has
decayed. The logic changes the code on a rising edge, the comparator decides on the following falling edge,
and the logic reads that decision on the next rising edge. After the fifth decision the sense path is turned
off, and done rises one cycle later, once the bias loop has settled. Done rises eleven cycles after the first
rising edge that samples en high, 11.5 us after en in the benches, where en rises half a period before an
edge. While sense_en is low, the DAC adds half a step, so the held current is centred on the target rather
than up to one step below it.

The clock is rated at 1 MHz, where every decision that the logic reads lies within 0.07 DAC step of its
settled value (residue bench). `make clock-rates` runs the trim bench at tt with a 2 MHz and a 0.5 MHz
clock as a margin check: all three rates end at code 17 (599.8 uA). Whether a faster clock changes the code
depends on how near the target sits to a DAC threshold, so the 2 MHz run does not measure settling.

## Tools

The project needs these tools on PATH: ngspice 45 with the d_cosim code model and its Icarus shim, OpenVAF,
Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with
its Python module, Magic and Netgen (run by signoff), python3 (3.11 or later) with its venv module, GNU
make, and IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. PDK_ROOT is taken from the environment, and make stops
with a message when it is unset or holds no ihp-sg13g2 kit. The Python packages that the project imports (NumPy, pytest, KLayout's module
and matplotlib) are installed by make into a virtual environment, build/venv, whose bin comes first on
PATH for every Python command, signoff's command benches included, so a system python3 that refuses pip
installs serves. It also needs `signoff`, the sign-off command of this
workplace. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | compiles the logic and the model, draws the cells, writes build/netlists/, and runs the whole bench at tt (trim, then a 915 MHz tone), printing its table |
| `make test` | runs pytest, draws the cells, then `signoff run` on each configuration in signoff/, then `make plots` |
| `make deps` | makes the virtual environment build/venv and installs NumPy, pytest, KLayout's module and matplotlib into it |
| `make model` | compiles model/emmol_core.va with OpenVAF into build/model/ |
| `make netlists` | writes build/netlists/ for the input array, the core, the replica and the DAC: their schematic units with the capacitance of their extracted layouts |
| `make plots` | draws the datasheet's plots into doc/ from the runs of the last `signoff run signoff/emmol.toml` |
| `make rtl` | compiles rtl/ for d_cosim into build/rtl/ |
| `make layout` | draws the nine leaf cells into build/gds/ with the kit's PCells (`CELLS=...` for some) |
| `make snapshot` | draws every cell and writes the picture doc/layout.png |
| `make synth` | synthesises rtl/sar_cal.sv with Yosys as a check |
| `make logic` | runs the logic's self-checking testbench in Icarus and prints its two counts |
| `make flow` | places and routes the logic through the kit's stock OpenROAD flow into build/flow/ and prints its four figures |
| `make target-steps` | outside CI: the trim bench at tt with its target raised across one DAC step in fifths, printing the trim residue |
| `make tone-steps` | outside CI: the whole bench at tt against a run with half its time step while the tone runs |
| `make crossings` | outside CI: the comparator, replica, bias, trim and rf benches at the crossing corners |
| `make trim-codes` | outside CI: the trim bench over 100 mismatch samples at tt, printing the trimmed codes |
| `make two-tone` | outside CI: the model bench's two-tone run on the whole circuit at tt, printing the transistors' IIP3 |
| `make compression` | outside CI: one 915 MHz tone from -35 to -10 dBm on the whole circuit after trim at tt, ss_hot and ff_cold, printing the gain and the core current's rise at each level and the input 1 dB compression point |
| `make clock-rates` | outside CI: the trim bench at tt with a 2 MHz and a 0.5 MHz clock, printing each trimmed code |
| `signoff sim signoff/emmol.toml BENCH --corner tt` | runs one bench at one corner while designing |

`.ci/run` installs what the checks use (make, python3 and its venv module from Debian's packages), runs `make` and then `make test`, and prints signoff/pending.

## Benches

| bench | kind | what it does | figures |
| --- | --- | --- | --- |
| rf | command | trim search by settled transients with the code pins driven, then S-parameters and noise at the trimmed code with the sense path off, and their sweeps for the plots; the S-parameters and noise again from the same state with the drawn cells' MOS at the kit's pre-layout allowance (emmol/views.py) | nf_db, s21_db, s11_db (worst from 902 to 928 MHz), mu_min (0.1 to 10 GHz), nf_allowance_db, s21_allowance_db, s11_allowance_db |
| residue | command | the whole circuit with its logic through the search, then each decided code held for 5 us after sense_en rises (emmol/residue.py) | residue_steps (the largest of the five decisions), step_mv, and each decision's code, time and residue |
| rf_868 | command | the rf bench's steps on the top lna_868 (the 868 MHz board and its Cex code), with its own trim and sweeps in 0.5 MHz steps | the same names as rf: nf_db and s21_db at 866.5 MHz, s11_db (worst from 863 to 870 MHz), mu_min and the allowance view's |
| model | command | the same trim search, a block run of the core at the trimmed bias (gate, source and drain driven in turn, every terminal's current read), the fit of model/emmol_core.va to the whole admittance matrix, then S-parameters, noise and a two-tone of the model on the top's board | s21_error_db, s11_difference, s21_db, nf_db, iip3_dbm, im3_slope_db and the fitted parameters |
| trim | deck | the whole circuit with its logic, from enable to past done | done_us, core_ua, sense_ua, sense_trial_ua, power_mw |
| whole | deck | the same, then 100 cycles of a -40 dBm tone at 915 MHz | gain_db |
| noisefit | command | NF at ten source impedances at 915 MHz, fitted by emmol/noisefit.py | nfmin_db, nf_gap_db, zopt_re, zopt_im, rn_ohm |
| replica | command | M1 against its replica at code 16 with the sense path on, currents read at the supplies | ratio_pct, drain_mv |
| array | deck | the input array alone, MB as a diode, M1 and the replica at equal drain voltage | ratio_pct |
| bias | deck | the analog top at code 16 with Tian's probe in MB's drain wire, sense path off and on | phase_margin_deg, unity_off_mhz, unity_on_mhz |
| startup | deck | the whole circuit with its logic, supplies and iref ramped from zero over 20 us, en 5 us later | core_ua, done_us |
| rules | command | layout/rules.py on every drawn cell: LU.b and the spacing beside wide metal | lu_b_violations, wide_spacing_violations |
| comparator | deck | the comparator through the real resistor pair, with the replica current ramped across the balance | trip_error_pct |
| logic | command, no corners | tb/sar_cal_tb.sv in Icarus: every trim target around a model of the DAC and comparator, en dropped after each edge of a search, and a reset test from power-up; the testbench stops itself after 4000 clock cycles and counts that as a failure | failures, unknown_outputs |
| flow | command, no corners | benches/flow.py: the logic through the stock OpenROAD flow with flow/config.mk, timed at the slow and fast corners with a 5% derate in the routed session | setup_slack_ns, hold_slack_ns (worst of both corners), derate_pct (read back from the session's constraints), route_violations |

Each drawn cell also has its own configuration, signoff/CELL.toml, of kind analog: DRC in the kit's deck,
LVS against its schematic and one bench of the cell alone at tt, ss_hot and ff_cold, on Magic's extraction.

| configuration | bench | row |
| --- | --- | --- |
| lna_input_array | array | M1 against MR at equal voltages, within 0.5% |
| lna_core | core | Cex at the held code, 0.52 to 0.68 pF |
| lna_replica | replica_cell | the replica's source drop, 0.75 to 1.05 mV |
| lna_bias_mirror | bias_mirror | Rfeed, 5.2 to 7.8 kohm |
| lna_rppd_pair | rppd_pair | R_b over R_a, 5.97 to 6.03 |
| lna_dac | dac | the reference sink's current over the diode's, sigma over mean of 20 samples at most 0.5% |
| lna_comparator | comparator_offset | offset sigma of 20 samples at most 2.1 mV |
| lna_output_match | output_match | shunt capacitance, 1.19 to 1.52 pF |
| lna_dc_block | dc_block | input DC block, 8.8 to 11.2 pF |

NF is referred to a 290 K source at every corner: the source resistor carries dtemp, the offset from the
corner's temperature to 290 K, and the 50 ohm load is noiseless. Supply currents are printed as delivered
current, positive out of the supply.

## Layout of the repository

| folder | contents |
| --- | --- |
| spice/ | one hand-written subcircuit per block, and the top lna.sp |
| layout/ | the drawing scripts of the nine drawn cells, the rule script and the picture script |
| faults/ | planted faults, each a patch that signoff applies to a copy |
| rtl/ | the calibration logic and its co-simulation wrapper |
| tb/ | the calibration logic's self-checking testbench |
| flow/ | the OpenROAD flow's design configuration, constraints and step scripts for the logic |
| benches/ | the benches that signoff runs |
| emmol/ | Python product code: the noise-parameter fit, the core model's fit and the shared steps of the command benches |
| model/ | the Verilog-A core model for OpenVAF |
| scripts/ | the wired netlists of three drawn cells, the datasheet's plots and the recorded runs outside CI |
| tests/ | pytest tests; tests/cases/ holds the inputs that the project writes |
| signoff/ | emmol.toml for the whole circuit, one configuration for each drawn cell (its DRC, LVS and own bench), the locked limits and the pending list |
| doc/ | the datasheet, the core model's description, the design review, the design notes and the plots |
