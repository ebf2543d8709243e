# kutra-doublet

kutra-doublet is a second-order Butterworth Gm-C low-pass filter with a 20 MHz corner, for the duty-cycled receive baseband of an automotive FMCW radar in IHP SG13G2. Its transconductors are multi-tanh doublets of npn13G2 HBTs. It tunes itself against the 50 MHz clock at every wake-up and holds the trim code while it is enabled. The analog part runs from VDDA (3.0 to 3.6 V), the calibration logic from VDDD (1.08 to 1.32 V).

```
 inp,inn --> G1 --> node 1 (C1) --> G3 --> node 2 (C2) --+--> out_buffer --> outp,outn (2 pF)
                       ^                    ^   |         |
                       +------- G2 <--------+---+--- G4 <-+
 vref --> I_REF --> ratio string on VCM --> G5 replica (C_R, reset, chop, hold) --> comparator --> sar_ctrl
 ptat_bias --> tail_dac (code[4:0] through level_up, exponential law) --> V_TAIL, V_LOAD to G1..G5
 ptat_bias --> cm_ref --> VCM (pin vcm, CMFB of G1..G5)        vddd_monitor --> safe state of every level_up
```

Each Gm cell (doublet_gm) holds two npn13G2 pairs with emitter ratios 4:1 and 1:4 from ten unit HBTs in common centroid, an rppd emitter resistor on each unit (w 4 um, l 30 um, so that I_EE/10 R_E is about 1.6 VT at the typical code), hv pMOS loads fed forward from V_LOAD and a differential-pair CMFB. The biquad is a Tow-Thomas loop of four identical cells with C1 = 2 C2. The tail DAC turns a base plus a 5-bit binary trim of PTAT unit currents into a voltage on an rppd resistor, and an npn13G2 exponential converter makes the tail current I_min r^code with r about 1.063, so one code moves the corner by a nearly constant fraction. The fifth cell integrates a reference voltage on C_R for four clock cycles in each of five SAR trials and holds the ramp while the comparator decides. The comparator's preamplifier is auto-zeroed with both of its input pairs on the threshold taps, so its gain mismatch at the threshold is stored along with its offset. The SAR controller is synthesisable SystemVerilog. doublet_gm is drawn (layout/doublet_gm.tcl, Magic) and runs extracted in every whole-circuit testbench.

![doublet_gm layout](layout/doublet_gm.png)

## Results

The extracted figures come from one run of `.ci/run` on a clean clone of the project (its `signoff run signoff/doublet.toml`), with doublet_gm extracted in G1 to G4 and in the replica and every other block on its schematic. That run ended in SIGNOFF OPEN: every item that failed is on the pending list. The commits after that run change documents and the pending list only. The schematic figures in the second place of a cell come from `signoff sim ... --schematic` of the same testbenches in the previous design pass, where they were run, and the logic rows from the RTL. The Verilog-A model is not built, so no figure here comes from a model. Supplies are 3.3/1.2 V at typical (tt, 27 C), 3.0/1.08 V at slow_cold (ss, -40 C) and 3.6/1.32 V at fast_hot (ff, 125 C), with the stress testbench at 3.6 V in each corner.

| row | limit | typical | slow_cold | fast_hot | testbench | status |
|---|---|---|---|---|---|---|
| fc_calibrated, corner after calibration (MHz) | 19 to 21 | 20.17 (code 16) / 20.25 (15) | 20.14 (27) / 20.01 (25) | 20.51 (8) / 20.53 (7) | calibration | met |
| fc_calibrated_2pct (stretch) | 19.6 to 20.4 | 20.17 | 20.14 | 20.51 | calibration | missed at fast_hot by 0.11 MHz |
| fc_mismatch, ten samples at typical (MHz) | 19 to 21 | 19.87 to 20.98 | | | calibration with mismatch | met (mean 20.40, sigma 1.6 %) |
| fc_calibrated_fast_low_supply, own row (MHz) | 19 to 21 | | | 20.79 (9) at 3.0 V | calibration | met |
| fc_calibrated_slow_high_supply, own row (MHz) | 19 to 21 | | 20.15 (26) at 3.6 V | | calibration | met |
| wakeup_time, pd edge to cal_done with the output within 1 % (us) | at most 2.0 | 1.41 | 1.55 | 1.35 | wakeup | met |
| function_typical, function_corners, DC gain after wake-up (dB) | -0.5 to 0.5 | -0.21 | -0.21 | -0.21 | wakeup | met |
| hd3, 30 mV peak at 2 MHz (dBc) | at most -40 | -62.6 / -61.8 | -67.0 / -64.8 | -63.3 / -62.8 | hd3 | met |
| output_noise, 10 kHz to 100 MHz (uV) | at most 150 | 85.6 | 77.4 | 99.7 | noise | met |
| output_noise_schematic (uV) | at most 150 | 86.6 | 78.0 | 101.1 | noise_schematic | met |
| enabled_current, both supplies (mA) | at most 1.7 | 1.63 | | | supply_on | met |
| powerdown_current, both supplies, clock running (uA) | at most 2 | | | 0.69 | supply_off, logic on standard-cell transistors | met |
| vce_max, every npn13G2 at 3.6 V (V) | at most 1.5 | 1.606 | 1.725 | 1.354 | stress (both supply orders) | not met after three attempts |
| cmfb_phase_margin, two cells on each node (deg) | at least 45 | 57.1 | 66.1 | 51.2 | cmfb, real bias at the code found | met |
| cmfb_phase_margin_fast_cold_high_supply, own row (deg) | at least 45 | | | 38.6 (9) at -40 C, 3.6 V | cmfb | not met |
| cell_cmfb_phase_margin, signoff/doublet_gm.toml (deg) | at least 45 | 57.1 | 66.1 | 51.2 | cell_cmfb | met |
| bias_startup, after enable and after a supply ramp (ns) | at most 400 | 147 | 149 | 152 | startup | met |
| logic_bench, failed checks of 281 | 0 | 0 | | | logic, RTL in Icarus Verilog | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic_reset, RTL in Icarus Verilog | met |
| model_hd3_agreement, model_hd3_50dbc | within 3 dB, at most -50 dBc | | | | model, not built | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | | flow, not built | not built |

The drawn cell passes the kit's DRC decks with no error and matches its schematic in LVS (`signoff run signoff/doublet_gm.toml` in the same CI run, verdict SIGNOFF PASS, 16766 um2). Its emitter resistors sit beside their HBTs in the same common-centroid pattern, and the script states the pattern (layout/doublet_gm.tcl, note in doc).

signoff's extraction writes each npn13G2 without the schematic's selft=0, which turns the kit's self-heating back on and stopped the power-down operating point in some mismatch samples. `make extracted` copies the extraction with selft=0 added (tools/extracted_selft.py), both configurations simulate that copy, and signoff matches it against the schematic. The whole-circuit command testbenches run a wake-up once more at the default gmin when its power-down operating point stops at the configured 1e-14 S (note in doc).

The calibration finds codes 8 to 27 at the corners on the extracted cell, 7 to 25 at the crossings of the supply, temperature and passive corners (schematic), and 12 to 21 over the ten mismatch samples at typical. One code moves the corner by 2.91 % at fast_hot (trim_step block testbench, schematic), the largest step of the calibrated codes. The tail DAC runs with the bias, in standby too, and its drivers carry about 300 uA more while cal is high. hd3, noise and stress were also run at the crossings (doc, crossings note).

Rows and parts that are not met or not built stay on the pending list (`signoff/pending`), which CI prints:

- vce_max is missed in G3 as the filter starts: 1.606 V at typical and 1.725 V at slow_cold (1.72 V at ss, -40 C and 3.6 V). The tails come on within about 10 ns, while the load gates and the CMFB mirror node start from VDDA and lag, so the integrating nodes fall and then overshoot. Three recorded attempts (DAC with the bias, comparator cascode level, and ten trials on the filter start) did not clear it, and the note on HBT VCE at the filter start gives the figures.
- The CM loop of two cells misses its margin at ff with the fast_hot passives, -40 C and 3.6 V (38.6 degrees at code 9, extracted), a crossing kept as its own row. Larger CM caps raised it on the schematic but not enough on the extracted cell.
- The model rows and the flow rows are not measured, because the Verilog-A model and the OpenROAD flow of the controller are not built.
- The tail DAC settles a move of eight codes within 40 ns on both lines (17 to 25 ns on V_TAIL, 25 to 36 ns on V_LOAD, dac_step block testbench at the three corners, schematic), but a full-scale step with cal low takes up to 75 ns.
- Under mismatch the code needed at typical spreads by 1.4 codes (sigma, ten dac_law samples), mostly from ptat_bias, so at the extreme corners four codes at each end are not kept.
- The VDDD monitor releases 344 ns after pd at ss, -40 C and 3.6 V. A VBE-referenced trip released within 64 ns at every corner but stopped the whole circuit's power-down operating point, so it was not taken.
- The wakeup testbench found no power-down operating point at the crossing of ff with wcs passives at -40 C and 3.0 V, so it gave no figure there.
- There is no own script for LU.b and the wide-metal spacing rules, and none will be written: signoff's drc runs the kit's main and maximal KLayout decks, which contain them, and the project writes no check that signoff makes.

The datasheet, the model with its planted fault, the logic's planted fault and the make targets of the measurement code are listed there too. The design notes in doc hold the degeneration trade, the error budget, the fc_mismatch runs, the crossings and the design review.

## CPU time

Each testbench's time below is the wall time of one ngspice run (one thread) in the clean-clone CI run of the results table, with eight to ten runs sharing the eight cores of this machine, so it is close to the CPU time of the run.

| testbench | runs in a whole sign-off | time of one run |
|---|---|---|
| calibration | 3 corners, 2 crossing rows, 10 mismatch samples | 216 to 314 s |
| hd3 | 3 corners | 368 to 430 s |
| noise, noise_schematic | 3 corners each | 279 to 318 s, 210 to 233 s |
| cmfb, and cell_cmfb in signoff/doublet_gm.toml | 3 corners and 1 crossing row, 3 corners | 214 to 264 s |
| wakeup, supply_on | 3 corners, typical | 443 to 481 s, 382 s |
| supply_off | fast_hot | 225 s |
| stress (both supply orders, ending with a wake-up from power-down with en high) | 3 corners at 3.6 V | 868 to 881 s |
| startup, and the planted PTAT fault | 3 corners each | 10 to 11 s |
| logic, logic_reset | once each | under 1 s each |

The simulations add up to about 220 CPU minutes for both configurations. The spec check of signoff/doublet.toml took 1864 s of wall time, and the whole `.ci/run` took 36 minutes on 8 cores, bound at the end by the three stress runs. Every command testbench that measures after a wake-up (calibration, hd3, noise, noise_schematic, cmfb, cell_cmfb) runs its own wake-up, because testbenches share no results. The largest repeats are supply_on (the wakeup deck again at typical), cell_cmfb (the cmfb command again, on the same extracted cell) and the wake-up that every command testbench repeats.

## Using it

Two commands do all the set-up on a fresh machine that has the chip image (ngspice 45, Verilator, Icarus Verilog, Yosys, Magic, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`):

| command | what it does |
|---|---|
| `make` | builds the logic for d_cosim, the layout of doublet_gm and its extraction, wakes the circuit at typical from power-down, calibrates and prints the code and the corner frequency |
| `make test` | runs the pytest tests of the measurement code, then `signoff run` on each configuration in signoff/ |

`signoff` is the project's sign-off tool and is required. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what CI needs and calls `make test`.

While designing, one block testbench runs at one corner with `make block BENCH=gm_cell CORNER=slow_cold` (testbenches listed in `benches/blocks.toml`), and one sign-off testbench with `signoff sim signoff/doublet.toml BENCH --corner typical`.

## Contents

| folder | contents |
|---|---|
| layout | doublet_gm.tcl (Magic script of the drawn transconductor), its picture and the picture's generator (`make layout-png`) |
| cells | one subcircuit a file: leaf cells doublet_gm, out_buffer, ptat_bias, cm_ref, tail_dac, comparator, level_up, level_down, vddd_monitor, and the parents biquad, replica and kutra_doublet |
| rtl | sar_ctrl (SAR controller), clock_gate, and sar_cosim (the d_cosim wrapper) |
| verif | self-checking logic testbench and the reset test |
| benches | ngspice testbenches and their post scripts, and the block testbenches |
| tools | doublet_meas (raw-file reader, -3 dB corner, FFT harmonics, worst pick, settling time), the HBT list generator for the stress testbench, the logic synthesis script and its SPICE writer, and the copy of signoff's extraction with selft=0 |
| tests | pytest tests of doublet_meas, inputs in tests/cases, and the planted faults (deliberate test bugs as patches) in tests/faults |
| doc | design review table, the degeneration trade, the error budget, the fc_mismatch attempts, the crossings, the layout note, the tail DAC law and one note for each design failure |
| signoff | the whole-circuit configuration (doublet.toml, kind models), the drawn cell's configuration (doublet_gm.toml, kind analog), the locked limits and the pending list |

`benches/stress_hbts.inc` is generated by `make hbt-list` (tools/hbt_list.py) from the cells and is committed with its generator.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| inp, inn | VDDA | in | filter input, common mode vcm ± 0.1 V |
| outp, outn | VDDA | out | buffer output into 2 pF differential |
| vcm | VDDA | out | input common mode for the preceding stage |
| vref | VDDA | in | reference, 1.2 V nominal |
| clk | VDDD | in | 50 MHz |
| en, pd | VDDD | in | enable and power-down |
| cal_done, code[4:0] | VDDD | out | calibration status and result |
| vdda, vssa, vddd, vssd | | | supplies |

| pd | en | mode |
|---|---|---|
| 1 | x | power-down: analog off, VDDD side and controller switched off, clock gated |
| 0 | 0 | standby: bias, VCM and tail DAC on, filter, replica and comparator off |
| 0 | 1 | wake-up (bias wait, five trials), then run with the code held |
