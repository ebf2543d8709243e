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

The figures come from the clean-clone `.ci/run` of commit 4b3fec3 (`signoff run signoff/doublet.toml`, ended in SIGNOFF OPEN with only the model and flow rows failed, every one on the pending list). The commits after it change documents and one comment in kutra_doublet, and no circuit, testbench or configuration. doublet_gm runs extracted in G1 to G4 and in the replica, and every other block runs on its schematic. output_noise_schematic runs doublet_gm on its schematic too. The schematic figures of the earlier commits after a slash were not run again for this commit, and the crossings note gives the schematic runs at the crossings. The logic rows come from the RTL. The Verilog-A model is not built, so no figure here comes from a model. Supplies are 3.3/1.2 V at typical (tt, 27 C), 3.0/1.08 V at slow_cold (ss, -40 C) and 3.6/1.32 V at fast_hot (ff, 125 C), with the stress and power_down_run testbenches at 3.6 V in each corner.

| row | limit | typical | slow_cold | fast_hot | testbench | status |
|---|---|---|---|---|---|---|
| fc_calibrated, corner after calibration (MHz) | 19 to 21 | 20.14 (code 16) | 19.95 (26) | 20.28 (8) | calibration | met |
| fc_calibrated_2pct (stretch) | 19.6 to 20.4 | 20.14 | 19.95 | 20.28 | calibration | met |
| fc_mismatch, ten samples at typical (MHz) | 19 to 21 | 19.31 to 20.85 | | | calibration with mismatch | met (mean 20.04, sigma 2.6 %) |
| fc_calibrated_fast_low_supply, own row (MHz) | 19 to 21 | | | 20.63 (9) at 3.0 V | calibration | met |
| fc_calibrated_slow_high_supply, own row (MHz) | 19 to 21 | | 19.80 at 3.6 V | | calibration | met |
| wakeup_time, pd edge to cal_done with the output within 1 % (us) | at most 2.0 | 1.29 | 1.29 | 1.29 | wakeup | met |
| function_typical, function_corners, DC gain after wake-up (dB) | -0.5 to 0.5 | -0.21 | -0.21 | -0.21 | wakeup | met |
| hd3, 30 mV peak at 2 MHz (dBc) | at most -40 | -62.6 | -66.1 | -63.2 | hd3 | met |
| output_noise, 10 kHz to 100 MHz (uV) | at most 150 | 85.4 | 77.3 | 99.3 | noise | met |
| output_noise_schematic (uV) | at most 150 | 86.3 (15) | 77.9 (25) | 100.6 (7) | noise_schematic | met |
| enabled_current, both supplies (mA) | at most 1.7 | 1.66 | | | supply_on | met |
| powerdown_current, both supplies, clock running (uA) | at most 2 | | | 0.70 | supply_off, logic on standard-cell transistors | met |
| vce_max, every npn13G2 at 3.6 V, VDDA ramped first (V) | at most 1.5 | 1.289 | 1.276 | 1.350 | stress | met |
| vce_max_digital_first, own row, VDDD ramped first (V) | at most 1.5 | 1.289 | 1.276 | 1.350 | stress_digital_first | met |
| vce_max_power_down_run, pd raised in run with en high, at 3.6 V (V) | at most 1.5 | 1.203 | 1.172 | 1.350 | power_down_run | met |
| vce_max_power_down_run_slow_hot, own row (V) | at most 1.5 | | 1.344 at 125 C, 3.6 V | | power_down_run | met |
| cmfb_phase_margin, two cells on each node (deg) | at least 45 | 56.1 | 59.6 | 52.7 | cmfb, real bias at the code found | met |
| cmfb_phase_margin_fast_cold_high_supply, own row (deg) | at least 45 | | | 46.6 (8) at -40 C, 3.6 V | cmfb | met |
| cell_cmfb_phase_margin, signoff/doublet_gm.toml (deg) | at least 45 | 56.1 | 59.6 | 52.7 | cell_cmfb | met |
| bias_startup, after enable and after a supply ramp (ns) | at most 400 | 148 | 156 | 150 | startup | met |
| logic_bench, failed checks of 281 | 0 | 0 | | | logic, RTL in Icarus Verilog | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic_reset, RTL in Icarus Verilog | met |
| model_hd3_agreement, model_hd3_50dbc | within 3 dB, at most -50 dBc | | | | model, not built | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | | flow, not built | not built |

The enabled current was 1.65 mA before the CMFB tail and load reference changes and is 1.66 mA now, 2 % under the limit.

The drawn cell passes the kit's DRC decks with no error and matches its schematic in LVS (`signoff run signoff/doublet_gm.toml` of this commit, verdict SIGNOFF PASS, 16766 um2). Its emitter resistors sit beside their HBTs in the same common-centroid pattern, and the script states the pattern (layout/doublet_gm.tcl, note in doc).

signoff's extraction writes each npn13G2 without the schematic's selft=0, which turns the kit's self-heating back on and stopped the power-down operating point in some mismatch samples. `make extracted` copies the extraction with selft=0 added (tools/extracted_selft.py), both configurations simulate that copy, and signoff matches it against the schematic. The whole-circuit command testbenches run a wake-up once more at the default gmin when its power-down operating point stops at the configured 1e-14 S, and their static decks fall back on a 2 us transient for the operating point at the code found (notes in doc). Every transient uses Gear integration, because the trapezoidal rule stopped whole-circuit transients with a time step too small in the PTAT core as the comparator latch fired.

Each doublet_gm switches its tails, its CMFB tail and its loads in their drains, so the gate lines V_TAIL and V_LOAD never move when a cell starts and every tail sees the same VGS. The filter and replica start 20 cycles after en, the load switches close about 20 ns after the tail switches, and the output buffer connects its bases over about 100 ns (note on HBT VCE at the filter start). When pd rises in run, the controller drops bias_en and filter_en together, and the IP holds the bias, VCM and the gate lines for 35 to 90 ns after bias_en falls, so the filter is off with its nodes on VCM before they go (note on a power-down from run). The calibration finds codes 8 to 26 at the corners on the extracted cell and 13 to 17 over the ten mismatch samples at typical. The PTAT core (4 against 32 units) and the rematched tail DAC spread the code needed by 1.03 codes (sigma, ten dac_law samples). The VDDD monitor trips against a switched rhigh divider of VDDA and releases in 11 to 23 ns. The review of this change is in the design review (W1 to W7). At ss with wcs passives, 125 C and VDDA 3.0 V the filter's common mode sagged by up to 0.6 V at high codes, because the CMFB tail lost current to a source switch and the load reference's sink ran out of headroom. The CMFB tail is now switched in its drain and the load reference follower is wider, and the cm_static block testbench shows node 1 within 95 mV of VCM at code 31 there (note on the common mode at ss, wcs and 125 C). The whole circuit was run again at the eight crossings of the supply, temperature and passive corners (calibration, wakeup, hd3 and noise at all eight, both stress orders at the four with VDDA at 3.6 V, schematic, crossings note), and every figure there meets its limit except the calibration at ss, wcs, 125 C and 3.0 V.

Rows and parts that are not met or not built stay on the pending list (`signoff/pending`), which CI prints:

- At ss with wcs passives, 125 C and VDDA 3.0 V, a legal operating point, the calibration runs to code 31 and the corner ends at 21.07 MHz (schematic). The common mode there is repaired, but the replica reads Gm about 10 % lower than the filter at 125 C, partly because the chopper swap loses more of the ramp when hot. One attempt is recorded.
- The model rows and the flow rows are not measured, because the Verilog-A model and the OpenROAD flow of the controller are not built.
- Under mismatch the code needed at typical spreads by -1.4 to +2.2 codes over ten samples, so slow_cold, which calibrates to code 26 on the extracted cell, would keep fewer than four codes at the top. Centring the law waits for the replica's tracking at 125 C, because the ss, wcs, 125 C point already runs out of codes at the top.
- A whole `.ci/run` took 246 minutes of user time and 37.5 minutes of wall time on 8 cores, above the 150 minutes of CPU time it must fit on a 2-core machine (CPU time, below).
- There is no own script for LU.b and the wide-metal spacing rules, and none will be written: signoff's drc runs the kit's main and maximal KLayout decks, which contain them, and the project writes no check that signoff makes.

The datasheet, the model with its planted fault, the logic's planted fault and the make targets of the measurement code are listed there too. The design notes in doc hold the degeneration trade, the error budget, the fc_mismatch runs, the crossings, the PTAT matching and the design review.

## CPU time

The clean-clone `.ci/run` of commit 4b3fec3 took 37.5 minutes of wall time and 246 minutes of user time (14769 s, /usr/bin/time) on the eight cores of this machine. Two other ngspice runs shared the cores with it during its first 20 minutes. Each testbench's time below is the span of its run folder in that run (first file to last), with eight to ten runs sharing the eight cores, so it is close to the CPU time of the run. The spans add up to 260 minutes, and the share is the testbench's part of that sum.

| testbench | runs in a whole sign-off | time of one run | share |
|---|---|---|---|
| calibration | 3 corners, 2 crossing rows, 10 mismatch samples | 221 to 419 s | 34 % |
| hd3 | 3 corners | 285 to 291 s | 6 % |
| noise | 3 corners | 260 to 269 s | 5 % |
| noise_schematic | 3 corners | 173 to 183 s | 3 % |
| cmfb | 3 corners and 1 crossing row | 225 to 247 s | 6 % |
| cell_cmfb in signoff/doublet_gm.toml | 3 corners | 147 to 149 s | 3 % |
| wakeup | 3 corners | 378 to 420 s | 8 % |
| supply_on, own deck that stops 800 ns after cal_done | typical | 291 s | 2 % |
| supply_off | fast_hot | 273 s | 2 % |
| stress, VDDA ramped first | 3 corners at 3.6 V | 692 to 703 s | 13 % |
| stress_digital_first, VDDD ramped first | 3 corners at 3.6 V | 565 to 642 s | 12 % |
| power_down_run | 3 corners and 1 crossing row at 3.6 V | 232 to 264 s | 6 % |
| startup, and the planted PTAT fault | 3 corners each | 9 to 11 s | under 1 % |
| logic, logic_reset | once each | under 1 s each | under 1 % |

The spec check of signoff/doublet.toml took 2064 s. The run of commit 62f6f9d took 388 minutes of user time, on a machine that ran the same decks about twice as slowly and with more runs sharing the cores, so the two tables do not compare. Gear integration costs somewhat more than the trapezoidal rule: power_down_run at fast_hot and slow_cold (two runs each, signoff sim, with other runs on the machine) took 613 and 694 s of user time with Gear against 544 and 536 s before. A whole `.ci/run` is still above the 30 minutes aimed at on 8 cores, and its 246 minutes of CPU time exceed the 150 minutes that fit CI's 120 minutes on a 2-core machine. The tail DAC's 96 converter HBTs and the PTAT core's 36 bring the whole circuit to 206 HBTs. Every command testbench that measures after a wake-up (calibration, hd3, noise, noise_schematic, cmfb, cell_cmfb) runs its own wake-up, because testbenches share no results, and cell_cmfb runs the cmfb command again on the same extracted cell for the drawn cell's own configuration.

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

pd must stay high until VDDA and VDDD are both within their ranges. A wake-up while either supply is still ramping fails, because the code that it finds is held after the supplies settle, until the next wake-up. The VDDD monitor releases the controller once VDDD is above about a quarter of VDDA, and does not check VDDA.
