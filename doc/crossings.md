# Block testbenches at the crossings

The filter must hold its corner from -40 to 125 C with VDDA from 3.0 to 3.6 V and VDDD from 1.08 to 1.32 V. The sign-off corners move process, supply and temperature together, so we also ran the shortest testbench of every block once at the first six crossings of these ranges, and the whole circuit at all eight. They are defined in `benches/blocks.toml`:

| Corner | MOS | VDDA (V) | VDDD (V) | Temperature (C) | rppd and MIM | HBT |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 3.6 | 1.08 | -40 | wcs | wcs |
| ff_hot_low_supply | ff | 3.0 | 1.32 | 125 | bcs | bcs |
| tt_low_supply | tt | 3.0 | 1.08 | 27 | typical | typical |
| tt_high_supply | tt | 3.6 | 1.32 | 27 | typical | typical |
| ff_passives_wcs | ff | 3.0 | 1.08 | -40 | wcs | bcs |
| ss_passives_bcs | ss | 3.6 | 1.32 | 125 | bcs | wcs |
| ss_hot_low_supply_wcs | ss | 3.0 | 1.08 | 125 | wcs | wcs |
| ff_cold_high_supply | ff | 3.6 | 1.32 | -40 | typical | typical |

Every figure below is from the schematic, one run per testbench and crossing, made with

    signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0 --out build/signoff/x_BENCH_CORNER -j 1

so comparator_mismatch ran without mismatch. Figures keep the names that the testbenches print. gm_cell and biquad_ac program a PTAT I_EE of 202 uA at 27 C from an ideal source, which is the nominal current of doublet_gm with its w=4u l=30u emitter resistors. Their figures therefore show the uncalibrated cell, not the code that each crossing would calibrate to. At typical this current gives 482.7 uS in gm_cell and 19.82 MHz in biquad_ac.

The buffer_off and cm_ref figures are taken from earlier runs of the same command in the main checkout. Their decks and cell netlists match the ones here. The earlier shifters runs used the VDDD monitor with its sense transistor at l = 4 um, so we ran shifters again with the present l = 5 um cell and give both.

## Results

### doublet_gm (gm_cell)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| gm_us | uS | 454.7 | 509.4 | 482.7 | 482.7 | 459.3 | 504.0 |
| i_cell_ua | uA | 174.5 | 300.7 | 225.4 | 226.0 | 174.9 | 300.3 |
| gm_over_go | | 274 | 234 | 254 | 262 | 271 | 243 |
| gm_err_20mv_pct | % | -0.55 | -0.22 | -0.36 | -0.36 | -0.55 | -0.22 |
| vod_overload_v | V | 0.854 | 0.685 | 0.789 | 0.789 | 0.842 | 0.705 |
| vcm_free_mv | mV | 33.6 | -19.3 | 8.9 | 11.9 | 21.5 | -2.0 |
| i_pd_ua | uA | 0.039 | 0.036 | 0.032 | 0.039 | 0.032 | 0.040 |
| vce_max_v | V | 1.423 | 1.150 | 1.324 | 1.327 | 1.395 | 1.196 |

### Biquad (biquad_ac)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| fc_mhz | MHz | 17.03 | 23.14 | 19.81 | 19.82 | 17.24 | 22.78 |
| gain_db | dB | -0.085 | -0.080 | -0.081 | -0.080 | -0.074 | -0.105 |
| q_peak_db | dB | 0 | 0 | 0 | 0 | 0 | 0 |
| i_biquad_ua | uA | 682 | 1221 | 901 | 901 | 690 | 1209 |
| out_cm_offset_mv | mV | 24.4 | -24.4 | 1.7 | 4.4 | 14.8 | -12.7 |

### ptat_bias, cm_ref, tail_dac and out_buffer (bias_blocks)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| vcm_v | V | 1.429 | 1.638 | 1.533 | 1.541 | 1.416 | 1.715 |
| vcm_settle_ns | ns | 126 | 77 | 115 | 115 | 128 | 101 |
| i_ee_code14_ua | uA | 137.3 | 302.7 | 196.0 | 203.6 | 134.8 | 300.2 |
| dac_settle_ns | ns | 76.4 | 66.4 | 70.7 | 69.7 | 74.7 | 67.7 |
| tail_dac_on_ua | uA | 200 | 415 | 280 | 285 | 198 | 415 |
| out_buffer_on_ua | uA | 182 | 392 | 263 | 264 | 183 | 389 |
| ptat_bias_on_ua | uA | 66.5 | 133.6 | 91.7 | 92.7 | 66.0 | 133.6 |
| i_off_ua | uA | 0.125 | 0.118 | 0.104 | 0.125 | 0.104 | 0.130 |
| buffer_pole_mhz | MHz | 144 | 181 | 162 | 162 | 150 | 173 |
| vce_ptat_v | V | 0.805 | 0.612 | 0.728 | 0.729 | 0.794 | 0.631 |
| vce_cm_ref_v | V | 0.804 | 0.755 | 0.728 | 0.728 | 0.794 | 0.699 |
| vce_out_buffer_v | V | 1.382 | 1.147 | 1.285 | 1.420 | 1.360 | 1.394 |

The measures tul and tdh fail at every crossing, as they do by design when the tail unit approaches its final current from one side only (both are on the testbench's may_fail list).

### tail_dac law (dac_law)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| i_ee_code0_ua | uA | 57.4 | 130.6 | 83.6 | 85.8 | 56.8 | 129.5 |
| i_ee_code31_ua | uA | 396.6 | 837.8 | 551.2 | 581.5 | 387.0 | 821.7 |
| ln_step_per_code | | 0.0624 | 0.0600 | 0.0608 | 0.0617 | 0.0619 | 0.0596 |
| ratio_min | | 1.0642 | 1.0611 | 1.0625 | 1.0634 | 1.0635 | 1.0599 |
| ratio_max | | 1.0644 | 1.0620 | 1.0628 | 1.0638 | 1.0641 | 1.0619 |
| load_ratio_min | | 1.038 | 0.902 | 0.993 | 1.007 | 1.036 | 0.956 |
| load_ratio_max | | 1.088 | 1.018 | 1.053 | 1.056 | 1.085 | 1.024 |
| tail_dac_off_ua | uA | 0.077 | 0.071 | 0.064 | 0.077 | 0.064 | 0.081 |
| vce_max_v | V | 0.875 | 0.753 | 0.820 | 0.826 | 0.857 | 0.784 |

### tail_dac settling (dac_step)

The settling rows are the largest of the printed settle_T_ht_ns (vtail) and settle_T_hl_ns (vload) over the SAR moves of eight codes (T from 300 to 1200 ns) and over the steps between codes 0 and 31 (T from 1500 to 2100 ns).

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| tail_dac_on_ua | uA | 188 | 391 | 263 | 269 | 186 | 391 |
| vtail, SAR moves | ns | 39.9 | 36.9 | 38.2 | 37.2 | 40.5 | 36.4 |
| vload, SAR moves | ns | 58.5 | 62.3 | 61.5 | 56.4 | 59.1 | 58.9 |
| vtail, 0 and 31 | ns | 57.3 | 53.1 | 55.0 | 53.5 | 58.3 | 52.2 |
| vload, 0 and 31 | ns | 87.1 | 91.6 | 91.4 | 81.9 | 83.8 | 83.7 |
| dac_start_ns | ns | 789 | 520 | 641 | 620 | 740 | 548 |

### comparator (comparator, comparator_mismatch)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| failures | | 0 | 0 | 0 | 0 | 0 | 0 |
| t_decide_ns | ns | 5.61 | 8.65 | 7.48 | 5.99 | 5.58 | 8.37 |
| vos_mv | mV | 0.69 | 0.08 | 0.21 | 0.40 | 0.81 | 0.06 |
| vth_error_mv | mV | 0.86 | 0.30 | 0.39 | 0.58 | 0.95 | 0.36 |
| i_on_ua | uA | 164 | 340 | 231 | 236 | 162 | 342 |
| i_off_ua | uA | 0.0008 | 0.0068 | 0.0007 | 0.0008 | 0.0007 | 0.0022 |
| vce_max_v | V | 1.100 | 0.990 | 1.057 | 1.225 | 0.946 | 1.306 |

vth_error_mv is the one figure of comparator_mismatch.

### level_up, level_down and vddd_monitor (shifters)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| failures | | 0 | 0 | 0 | 0 | 0 | 0 |
| tpd_rise_ns | ns | 0.97 | 0.52 | 0.74 | 0.51 | 0.54 | 0.68 |
| tpd_fall_ns | ns | 1.04 | 0.67 | 0.85 | 0.60 | 0.60 | 0.84 |
| tpd_down_fall_ns | ns | 0.55 | 0.21 | 0.38 | 0.24 | 0.31 | 0.28 |
| t_release_ns | ns | 344 | 52 | 176 | 86 | 163 | 83 |
| vddd_trip_v | V | 0.997 | 0.701 | 0.851 | 0.902 | 0.878 | 0.819 |
| safe_out_max_v | V | 0.440 | 0.134 | 0.323 | 0.327 | 0.335 | 0.260 |
| i_static_ua | uA | 0.287 | 0.401 | 0.188 | 0.245 | 0.211 | 0.225 |

The table above is the monitor with the nMOS sense transistor. The monitor was then redone with a trip referenced to a switched rhigh divider of VDDA (VDDD monitor release after power-down). Its shifters runs, `signoff sim benches/blocks.toml shifters --corner CORNER -j 1`, schematic, passed at every corner of benches/blocks.toml with no failure:

| Corner | t_release_ns | vddd_trip_v | i_monitor_ua |
|---|---|---|---|
| ss_cold_high_supply | 17.4 | 0.933 | 2.50 |
| ff_hot_low_supply | 22.9 | 0.784 | 4.75 |
| tt_low_supply | 20.7 | 0.783 | 2.85 |
| tt_high_supply | 14.8 | 0.935 | 3.56 |
| ff_passives_wcs | 13.9 | 0.780 | 2.04 |
| ss_passives_bcs | 22.1 | 0.938 | 5.74 |
| ff_cold_high_supply | 11.0 | 0.933 | 3.14 |

The earlier runs with the sense transistor at l = 4 um:

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| failures | | 0 | 1 | 0 | 0 | 0 | 0 |
| t_release_ns | ns | 254 | 40 | 132 | 65 | 121 | 64 |
| vddd_trip_v | V | 0.967 | 0.674 | 0.826 | 0.871 | 0.852 | 0.787 |
| vok_a_low_v | V | 0.089 | 3.001 | 0.079 | 0.081 | 0.076 | 0.085 |
| safe_out_max_v | V | 0.440 | 3.002 | 0.323 | 0.327 | 0.335 | 0.260 |

### out_buffer turn-off (buffer_off)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| vce_on_v | V | 1.341 | 1.128 | 1.249 | 1.266 | 1.330 | 1.148 |
| vce_max_v | V | 1.386 | 1.167 | 1.293 | 1.308 | 1.373 | 1.187 |
| vce_max_p_v | V | 1.059 | 0.844 | 0.969 | 0.983 | 1.047 | 0.863 |

### cm_ref alone (cm_ref)

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|
| vcm_v | V | 1.429 | 1.638 | 1.533 | 1.541 | 1.416 | 1.715 |
| t_on_ns | ns | 76.9 | 49.3 | 71.2 | 72.7 | 51.6 | 69.8 |
| settle_step_ns | ns | 64.4 | 11.7 | 54.0 | 54.5 | 65.2 | 47.6 |
| vcm_shift_source5u_mv | mV | 9.7 | 7.5 | 8.4 | 8.3 | 9.3 | 8.4 |
| vcm_shift_sink5u_mv | mV | -6.9 | -6.3 | -6.6 | -6.6 | -6.5 | -7.3 |
| icm_headroom_v | V | 1.093 | 0.305 | 0.391 | 0.977 | 0.525 | 0.768 |
| vce_follower_peak_v | V | 0.434 | 0.541 | 0.442 | 0.455 | 0.464 | 0.470 |
| vce_sink_peak_v | V | 0.470 | 0.727 | 0.594 | 0.601 | 0.545 | 0.693 |

t_on_hi fails at ff_passives_wcs and t_up_hi at ff_hot_low_supply, because vcm approaches from below there and never crosses the upper band. Both are on the may_fail list, and t_on_ns and settle_step_ns then come from the lower band.

## Failures and misses

Every testbench ran at every crossing and printed all of its figures. No npn13G2 VCE is above 1.5 V at 3.6 V. The largest are 1.423 V in gm_cell at ss_cold_high_supply, 1.420 V in out_buffer (bias_blocks) at tt_high_supply and 1.386 V in buffer_off at ss_cold_high_supply. What did not pass:

- shifters, ff_hot_low_supply, earlier cell with l = 4 um: failures = 1. vok_a rose to 3.00 V (vok_a_low_v) before VDDD reached 0.7 V on the VDDA-first ramp, and an up-shifter output reached 3.00 V (safe_out_max_v), with a trip at 0.674 V. The present cell passes with a trip at 0.701 V, 1 mV above the 0.7 V rule of the testbench.
- tail_dac, every crossing: no line settles to a quarter LSB within the 40 ns of the two reset cycles for a step between codes 0 and 31 (vtail 52.2 to 58.3 ns, vload 81.9 to 91.6 ns). For the SAR moves of eight codes, vload misses everywhere (56.4 to 62.3 ns), and vtail misses at ff_passives_wcs only (40.5 ns).
- tail_dac, every crossing: the start from en (dac_start_ns, 520 to 789 ns) is longer than the 240 ns between filter on and the first trial.

The tail_dac misses are of the kind already recorded at the three sign-off corners in Exponential tail DAC (Settling), and no crossing is worse than slow_cold there. Apart from the earlier shifters run, no testbench printed a failure, and none failed to run. No circuit was changed, and no testbench needed a fix for these runs.

Some margins are small, though no limit is missed:

- The comparator's threshold error without mismatch is 0.95 mV at ff_passives_wcs and 0.86 mV at ss_cold_high_supply, against 0.55 mV at slow_cold. The mismatch spread adds to it.
- The ptat_bias output feeding cm_ref keeps 0.305 V of headroom (icm_headroom_v) at ff_hot_low_supply.
- I_EE depends on VDDA. At tt, code 14 gives 196.0 uA at 3.0 V and 203.6 uA at 3.6 V (3.9 %), and code 31 gives 551 and 581 uA. Calibration at wake-up removes the static part, but a VDDA step while the code is held moves the corner by about 1.5 %, since Gm grows as about I_EE^0.39 at typical.
- The monitor with the nMOS sense transistor released 344 ns after the supply switch closed at ss_cold_high_supply. The divider-referenced monitor releases in 17.4 ns there.

gm_cell runs at the nominal 202 uA. At ss_cold_high_supply and ff_passives_wcs the filter calibrates to nearly twice that current, where the emitter resistor drop raises the VCE of an off unit under overload. These block testbenches do not show that case. The stress testbench covers it in part at ss_cold_high_supply (Whole circuit at the crossings, below).


## Whole circuit at the crossings

The whole-circuit testbenches were run again at all eight crossings with the present doublet_gm, whose tails, loads and CMFB tail are switched in their drains, and with the load reference of tail_dac that has more headroom. The earlier whole-circuit runs at the crossings came before these changes and are replaced by the tables below. Every figure is from the schematic, since benches/blocks.toml names no layout, one run per testbench and crossing without mismatch, made with

    signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0 --out RUN_FOLDER -j 1

The CPU row is the user and system time of that command (/usr/bin/time), which includes ngspice. Up to three of these runs shared the eight cores with other work, and the wall time was at most 11 % longer.

### Calibration (calibration)

The testbench wakes the circuit with the logic acting and measures the -3 dB corner at the code found. The limit is 19 to 21 MHz.

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs | ss_hot_low_supply_wcs | ff_cold_high_supply |
|---|---|---|---|---|---|---|---|---|---|
| code | | 24 | 8 | 15 | 15 | 24 | 8 | 31 | 15 |
| t_cal_done_us | us | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.306 | 1.286 |
| fc_mhz | MHz | 19.89 | 20.60 | 20.05 | 20.24 | 20.04 | 20.21 | 21.07 (miss) | 20.16 |
| CPU time | s | 526 | 500 | 514 | 553 | 496 | 518 | 503 | 553 |

The corner misses at ss_hot_low_supply_wcs, where it ends at 21.07 MHz, 0.07 MHz above the limit. The replica's ramp at code 31 still stays about 5 % under its threshold there, so every trial keeps its bit and the search ends at the top code. The other seven crossings keep at least seven codes at each end. The stretch row of 19.6 to 20.4 MHz is missed at ff_hot_low_supply (20.60 MHz) as well as at ss_hot_low_supply_wcs.

### Wake-up (wakeup)

The testbench releases power-down with en high and 30 mV held at the input, and waits for calibration and for the output to settle within 1 %. The limits are 2.0 us for t_wake_us and ±0.5 dB for gain_db.

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs | ss_hot_low_supply_wcs | ff_cold_high_supply |
|---|---|---|---|---|---|---|---|---|---|
| t_wake_us | us | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.306 | 1.286 |
| t_cal_done_us | us | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.286 | 1.306 | 1.286 |
| code | | 24 | 8 | 15 | 15 | 24 | 8 | 31 | 15 |
| gain_db | dB | -0.210 | -0.214 | -0.215 | -0.211 | -0.201 | -0.240 | -0.321 | -0.228 |
| i_total_ma | mA | 1.628 | 1.836 | 1.583 | 1.608 | 1.634 | 1.814 | 3.766 | 1.217 |
| CPU time | s | 868 | 931 | 825 | 858 | 918 | 892 | 789 | 803 |

The wake-up and the DC gain hold at every crossing. The output has settled before cal_done at each of them, so t_wake_us equals t_cal_done_us. ff_passives_wcs, which had found no power-down operating point with the earlier cell, now passes gmin stepping at 1e-14 S and wakes like the others. Each code equals the one that the calibration testbench found.

The specification gives the enabled current at typical only (1.7 mA). At ss_hot_low_supply_wcs the circuit draws 3.766 mA at code 31, more than twice the other crossings. At code 31 every tail unit there carries 78.6 uA (operating point of the cm_static circuit), so each of the four filter cells draws 0.63 mA and the filter alone about 2.5 mA. ff_hot_low_supply (1.836 mA) and ss_passives_bcs (1.814 mA) are above 1.7 mA as well, where the PTAT bias is high. These are recorded for the datasheet.

### Stress (stress, stress_digital_first)

The stress testbench runs the whole circuit through power-down, standby, wake-up, run, a 300 mV overload and back, and prints the highest npn13G2 VCE. stress ramps VDDA first and stress_digital_first ramps VDDD first. They were run at the four crossings with VDDA at 3.6 V. The limit is 1.5 V.

The VDDA-first figures come from the earlier stress deck, which ran both supply orders in one run. That run did not end within the 30 minutes that signoff allowed it at any of these crossings (it was stopped at ff_cold_high_supply once the first transient was written), so the highest VCE was taken from the VDDA-first raw file with the device list of stress_post.py. The VDDD-first figures come from stress_digital_first, with the same sequence up to the end of the overload and a shorter standby and last run after it (note on the stress testbench's time step).

| Figure | Unit | ss_cold_high_supply | tt_high_supply | ss_passives_bcs | ff_cold_high_supply |
|---|---|---|---|---|---|
| VCE, VDDA first | V | 1.302 | 1.306 | 1.308 | 1.343 |
| where, VDDA first | | out_buffer xqn1 and xqn2, 4.15 us | out_buffer xqn1 and xqn2, 4.15 us | comparator xq2, 2.17 us | G2 unit (xfilter.x2.xq5), 2.00 us |
| vce_max_v, VDDD first (stress_digital_first) | V | 1.302 | 1.306 | 1.308 | 1.345 |
| CPU time, VDDA first (stopped run) | s | 1803 | 1804 | 1803 | 1275 |
| CPU time, VDDD first | s | 921 | 760 | 720 | 927 |

At 4.15 us en has just fallen at the end of the overload, at 2.17 us the calibration is running, and at 2.00 us the filter has just started. No HBT comes within 0.15 V of the limit in either order, and the highest is the filter start at ff_cold_high_supply. The earlier cell peaked at 1.722 V in a G3 unit as the filter started at ss_cold_high_supply.

### Power-down from run (power_down_run)

power_down_run wakes the circuit from power-down with en high, runs at the code found with 30 mV held and raises pd at 1.8 us with en still high. It was run at the four crossings with VDDA at 3.6 V once the bias hold and Gear integration were in (note on a power-down from run). The limit is 1.5 V.

| Figure | Unit | ss_cold_high_supply | tt_high_supply | ss_passives_bcs | ff_cold_high_supply |
|---|---|---|---|---|---|
| code | | 24 | 15 | 8 | 15 |
| bias_hold_ns | ns | 90.4 | 62.0 | 35.2 | 74.4 |
| vce_max_v | V | 1.177 | 1.206 | 1.309 | 1.342 |
| where | | out_buffer xqn2, 4.9 ns after the pd edge | comparator xq2, 0.83 us | comparator xq2, 0.83 us | G2 unit (xfilter.x2.xq5), 0.66 us |

### Filter at the code found (hd3, noise)

hd3 and noise wake the circuit with the logic acting and measure at the code that the calibration finds. hd3 drives 30 mV peak differential at 2 MHz (limit -40 dBc), and noise integrates the differential output noise from 10 kHz to 100 MHz (limit 150 uV). The runs at ss_cold_high_supply, ss_hot_low_supply_wcs and ff_cold_high_supply shared the cores with up to ten other runs, and the others with up to seven, which explains most of the spread in CPU time.

| Figure | Unit | ss_cold_high_supply | ff_hot_low_supply | tt_low_supply | tt_high_supply | ff_passives_wcs | ss_passives_bcs | ss_hot_low_supply_wcs | ff_cold_high_supply |
|---|---|---|---|---|---|---|---|---|---|
| code | | 24 | 8 | 15 | 15 | 24 | 8 | 31 | 15 |
| hd3_dbc | dBc | -64.4 | -63.1 | -61.6 | -61.9 | -64.4 | -62.8 | -81.7 | -56.8 |
| vn_out_uv | uV | 75.0 | 105.5 | 88.8 | 85.3 | 75.4 | 102.6 | 109.5 | 73.4 |
| CPU time, hd3 | s | 708 | 298 | 271 | 339 | 352 | 314 | 607 | 702 |
| CPU time, noise | s | 513 | 256 | 360 | 244 | 309 | 347 | 553 | 513 |

hd2_dbc (not in the table) is only the numerical floor of the symmetric testbench, under -200 dBc at every crossing. Both rows hold at every crossing.

### Misses

- calibration, ss_hot_low_supply_wcs: fc_mhz = 21.07 MHz at code 31, above the 21 MHz limit (note on the common mode at ss, wcs and 125 C).

Every other figure meets its limit. The wakeup testbench at ff_passives_wcs, which earlier found no power-down operating point, ran and passed.
