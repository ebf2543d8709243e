Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it. Their findings R1 to R10 were fixed in the plan. A second reading of the plan gave cases S1 to S5, and the first integration of the whole circuit gave N1 to N3, which changed the architecture and are reviewed here the same way. The review of the first circuit gave V1 to V10. The new degeneration and the exponential trim law were given, before they were designed, to a reviewer who had no part in them, and T1 to T7 are what that review showed by calculation and short simulations. The drain-switched cell, the enable sequence and the matched bias chain were reviewed the same way, by static decks and short transients, and W1 to W7 are what that review found. Each row names the test or run that covers it and whether that run exists now.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - fc_mismatch at typical: each npn13G2 instance has a 10 % area sigma whatever its size, so an undegenerated doublet spreads Gm by 4.7 % and the corner by 9.6 %.
     - high
     - A unit rppd emitter resistor on every HBT, with I_unit R_E / VT near 1.5 (see S4).
     - Row fc_mismatch, ten fixed-seed samples of the calibration testbench.
     - Closed by the runs of V1 (degeneration trade, gm_mismatch) and the fc_mismatch attempts.
   * - R2
     - The same row: G5's offset (2.1 mV sigma) against a 20 mV V_R moves the code by 10 %, the preamplifier's 5.2 mV against 200 mV by 2.6 %.
     - high
     - G5 is chopped at mid-window (input taps and C_R connection swapped together). The preamplifier is auto-zeroed in the two reset cycles.
     - Row fc_mismatch; a ten-sample comparator run of its offset after auto-zero.
     - Closed by the runs of V2 (comparator_mismatch, 0.42 mV sigma) and the fc_mismatch attempts.
   * - R3
     - powerdown_current at fast_hot with the clock running: flops clocking in reset draw over 20 uA.
     - high
     - The clock is gated by pd in its first gate and by cal_done in run. N1 goes further and switches the controller's supply off.
     - Row powerdown_current, synthesised controller on the kit's standard-cell transistors, clock running.
     - Covered now.
   * - R4
     - vce_max in standby and calibration: a shared collector clamp gave an idle block 1.56 to 1.68 V.
     - high
     - The buffer and the comparator each make their own collector node from their own input common mode plus 0.3 V, switched with the block.
     - Row vce_max, stress testbench with a standby dwell and every mode.
     - Covered now. The comparator no longer sets the highest VCE (see N3 for what does).
   * - R5
     - vce_max at slow_cold during calibration, and a 2 % error from G5 running off the filter's common mode.
     - high
     - I_REF from vref drives one rppd string whose midpoint sits on VCM.
     - Rows vce_max and fc_calibrated at every corner.
     - Built. Rows run in CI.
   * - R6
     - slow_cold with the input at vcm - 0.1 V: G1's tail had 0.37 V.
     - medium
     - VCM = VBE + 0.8 V (T/300 K).
     - function_corners and hd3 at slow_cold; the crossing run at vcm - 0.1 V.
     - Rows run in CI. The crossing run is open.
   * - R7
     - VDDA first at 3.6 V: up-shifters come up in random states.
     - medium
     - The VDDD monitor forces every up-shifter to its power-down value until VDDD is above about a quarter of VDDA (VDDA is not checked).
     - Stress testbench with both supply orders; start-up testbench after a supply ramp.
     - Covered now.
   * - R8
     - A code step on the shared gate lines settles too slowly for the two reset cycles.
     - medium
     - Low-impedance drivers on V_TAIL and V_LOAD.
     - tail_dac full-scale step, settling time recorded beside its testbench.
     - With the drivers boosted while cal is high, an eight-code move settles in 17 to 25 ns on V_TAIL and 25 to 36 ns on V_LOAD against 40 ns (dac_step testbench at the three corners, schematic, gate loads on the lines without switches). A full-scale step with cal low takes up to 75 ns.
   * - R9
     - fc_calibrated at fast_hot: truncation error and the buffer pole.
     - medium
     - Half an LSB taken off during trials; the buffer pole folded into V_TH / V_R; buffer biased from the untrimmed PTAT current.
     - fc_calibrated at every corner.
     - Built. Rows run in CI.
   * - R10
     - CI on a 2-core machine takes about three times the 30-minute aim.
     - medium
     - Each testbench's CPU time is recorded, and a testbench over its share is cut down before rows are added.
     - CPU time of each testbench in the README.
     - Recorded now.
   * - S1
     - Clock gated after cal_done: the en synchroniser gets no clock, so a fall of en in run is never seen and the next wake-up does not calibrate.
     - high
     - The en synchroniser runs on the clock gated by pd alone. The other flops stop only while cal_done and the synchronised en are both high.
     - Row logic_bench: run, standby and a second wake-up with a new code.
     - Covered now.
   * - S2
     - Supplies rising with pd low: nothing resets the controller, which may start in run with a random code.
     - high
     - The controller is reset asynchronously by pd or by supply_ok low. supply_ok is the VDDD monitor's output, down-shifted.
     - Row logic_reset, once from pd and once from supply_ok with pd held low; logic_bench resets from supply_ok.
     - Covered now.
   * - S3
     - The CMFB testbench measured one loop, but two cells share each node, so the real loop gain is twice as large.
     - high
     - The testbench builds the biquad and breaks the sense of both cells at a node together, for node 1 and node 2, and reports the lower margin.
     - Row cmfb_phase_margin.
     - Covered now.
   * - S4
     - Degeneration at k = 1 removes the doublet's third-order cancellation: the residual is that of a degenerated single pair.
     - medium
     - k near 1.5 (R_E of 14.5 squares of rppd at I_EE / 10 = 19.4 uA), I_EE0 = 194 uA, and a DAC from 0.5 to 2.22 I_EE0.
     - hd3 row; the model's doublet against a single pair when the model is built.
     - Built. The model comparison is open.
   * - S5
     - Wake-up and calibration testbenches that start in standby never exercise the bias wait.
     - medium
     - Both start in settled power-down, release pd with en high, and time from that edge. Pin vcm carries 5 pF of the preceding stage.
     - Rows wakeup_time, function_typical, fc_calibrated.
     - Covered now.
   * - N1
     - powerdown_current at fast_hot: each flop of the kit's library leaks about 70 nA at ff, 1.32 V and 125 C, so the 31 flops of the controller alone draw over 2 uA. The first run read 4.3 uA.
     - high
     - A thick-oxide pMOS switch in the IP feeds the controller, the interface buffers and the VDDD side of the shifters from vddl, and is opened by pd. The monitor watches vddl, so the controller is held in reset until vddl is above about a quarter of VDDA (VDDA is not checked).
     - Row powerdown_current.
     - Covered now.
   * - N2
     - Every operating point in power-down failed: the kit's HBT self-heating node gives NaN at zero current.
     - medium
     - selft=0 on every npn13G2. The largest self-heating error is about 1.3 K.
     - Every whole-circuit testbench starts in power-down.
     - Covered now.
   * - N3
     - vce_max at slow_cold and 3.6 V on a wake-up from power-down: the reset release waits for the VDDD monitor, so the bias, VCM and the filter start together. Node 2 rose to 1.77 V while node 1 was near 0.6 V, and G3's HBTs saw 1.72 V.
     - high
     - filter_en and cal_en rise twelve cycles after en is seen, once VCM has settled, so the integrating nodes start from VCM (now twenty cycles, see V9). The trials still start after 24 cycles.
     - Row vce_max; the logic testbench checks the twenty cycles.
     - Covered now. The filter start later peaked in G3 at 1.60 V, and was repaired under V9; the filter and replica now start 20 cycles after en.
   * - V1
     - One doublet_gm at typical: at k = 1.46 the doublet holds a 1 % Gm drop to +-18.4 mV and a single pair of the same units and resistors to +-19.9 mV, while the cells' HBTs alone spread the corner by 1.8 %.
     - high
     - Degeneration raised to k near 1.6 with emitter resistors of twice the area (rppd w=4u l=30u), chosen from the measured trade: the per-cell Gm sigma falls with k (1.21 % at k = 1.0, 0.83 % at 1.46, 0.59 % at 2.0) and the enabled current rises with it. At this k the doublet is as linear as a single pair at the same current and 8 to 11 dB better than a pair at the same Gm.
     - gm_mismatch and gm_trade block testbenches, the degeneration trade note; row fc_mismatch.
     - Covered now. One cell spreads by 0.74 % at 202 uA (gm_mismatch, schematic); see the fc_mismatch runs for the row.
   * - V2
     - fc_mismatch sigma 3.2 %; with mismatch in the comparator alone the code spread from 7 to 13 (18.97 to 21.40 MHz).
     - high
     - The auto-zero stored the offset with both pairs of the differential-difference stage at zero, so their gain mismatch at 200 mV and the latch offset behind a gain of 4.5 stayed. The signal pair now sits on the threshold taps during auto-zero, a third gain stage raises the gain to the latch to about 24, and the latch fires 6 ns after strobe on a held ramp.
     - comparator_mismatch block testbench (threshold error 0.42 mV sigma over ten samples at typical, was 5.64 mV); row fc_mismatch.
     - Covered now. See the error budget note and the fc_mismatch runs note.
   * - V3
     - Corner step per code 5.8 % at fast_hot near code 0 with a linear DAC; ff, 3.0 V, 125 C calibrated to 20.947 MHz.
     - high
     - Exponential trim law: a base plus 5-bit binary trim of PTAT units into an rppd R_X, and an npn13G2 exponential converter, so I_EE = I_min r^code with r about 1.063. The supply dependence of the decision point went with the comparator repair of V2.
     - dac_law block testbench; calibration at fast_hot with VDDA 3.0 V as a row of the project's configuration; trim_step block testbench.
     - The corner moves 2.91 % for one code at fast_hot (code 7, trim_step on the schematic). Every corner and crossing run keeps at least four codes at each end (codes 6 to 24 on the schematic, 8 to 27 on the extracted cell). Ten mismatch samples of dac_law at typical spread the code needed by 1.03 codes (sigma, -1.4 to +2.2) since both ptat_bias and the tail DAC were matched, so at slow_cold the four codes at the top are not kept under mismatch. On the pending list.
   * - V4
     - hd3 and noise held code 9, which no corner calibrates to; cmfb used ideal VCM, tail and load sources.
     - medium
     - hd3, noise and noise_schematic wake the circuit with the logic acting and measure at the code found. cmfb and cell_cmfb wake first and feed both broken biquads from the real ptat_bias, cm_ref and tail_dac at the code found.
     - Rows hd3, output_noise, output_noise_schematic, cmfb_phase_margin, cell_cmfb_phase_margin.
     - Covered now.
   * - V5
     - ss, 3.6 V, 1.08 V, -40 C: the 1.8 us calibration window ended in the fifth trial; supply_ok rose 0.45 us after pd.
     - medium
     - Every wake-up in a command testbench runs to 2.3 us after the pd edge and stops at cal_done. The monitor's trip is a pMOS comparator against a rhigh divider of VDDA that vddd switches on, so it no longer follows the MOS threshold.
     - shifters block testbench at every corner; supply_off and wakeup; calibration at the crossings.
     - Window covered. The monitor now trips against a switched rhigh divider of VDDA and releases in 11 to 23 ns at every corner of the shifters testbench (17.4 ns at ss, -40 C, 3.6 V), see the monitor release note.
   * - V6
     - cm_ref follower VCE 0.047 V at slow_cold.
     - medium
     - The collector nMOS of the follower sits in an isolated p-well with its bulk on its source, twice as wide.
     - cm_ref block testbench: follower VCE 0.338 V at slow_cold, 0.565 V at fast_hot, pin steps and turn-on.
     - Covered now.
   * - V7
     - The comparator's bias shunt drew 20 to 30 uA whenever it was off; the cascode pMOS left saturation at fast_hot.
     - medium
     - A series switch in the icmp input lets the ptat_bias output float up when off. The stack pMOS are ten times wider and the stack resistors 88 kohm.
     - comparator block testbench (i_off_ua under 0.01 uA, VDS 0.433 V against VDSAT 0.192 V at fast_hot).
     - Covered now.
   * - V8
     - chop fell on the edge that raised strobe, so the replica integrated while the comparator decided.
     - medium
     - chop stays high through strobe, and the replica's output switches go through NOR gates with strobe, so both paths open on the strobe edge and the ramp is held. The latch fires about 6 ns later.
     - Logic testbench checks the trial shape (chop high through strobe); calibration rows.
     - Covered now.
   * - V9
     - DAC settling 55 and 96 ns against the 40 ns of two reset cycles; vce_max 24 mV under the limit at typical.
     - medium
     - New line drivers with the exponential DAC. The stress sequence ends with a wake-up from power-down with en already high.
     - dac_step block testbench; row vce_max on the extracted cell.
     - An eight-code move settles within 40 ns on both lines (V_LOAD 25 to 36 ns after the tail DAC's input pair was made smaller), and the DAC starts in 198 to 376 ns. vce_max is met at 3.6 V on the extracted cell at every corner (1.294 V at typical, 1.294 V at slow_cold, 1.376 V at fast_hot) since the cells switch their tails and loads in the drains, the filter starts 20 cycles after en and the buffer connects its bases over 100 ns (fourth attempt in the note on HBT VCE at the filter start). Covered now.
   * - V10
     - An own LU.b and wide-metal script would repeat signoff's drc, which runs the kit's decks with those rules.
     - low
     - Not written. The pending list says so under layout_rules_script, and so does the README.
     - signoff's drc on the drawn cell.
     - Closed by the drawn cell passing drc.
   * - T1
     - Exponential law as proposed (r 1.05, I_min 0.55 I_EE0): only 2 to 3 codes left below at the fast corners.
     - high
     - r near 1.063 with I_min set so that every corner and crossing keeps four codes.
     - dac_law; calibration at the corners and crossings.
     - Covered now (codes 7 to 23 at four crossings, schematic).
   * - T2
     - Almost no k0 in 1.0 to 2.0 meets a 1.5 % sigma, the current limit and the 3 % step together.
     - high
     - k near 1.6 with emitter resistors of twice the area. The sigma aim is kept and the ten-sample row is judged.
     - fc_mismatch row.
     - See the fc_mismatch runs note.
   * - T3
     - The converter's output HBTs would see about 2.5 V at 3.6 V without a cascode.
     - high
     - hv nMOS cascode with a VBE-referenced gate; every HBT node pulled to VSSA when off.
     - dac_law and dac_ramp (at most 0.89 V); row vce_max.
     - Covered now.
   * - T4
     - Converter mismatch of 4 + 4 units is 1.3 codes sigma.
     - medium
     - 16 reference and 8 output units, 0.71 code sigma by calculation, 2.1 codes at 3 sigma. Now 48 and 48 units, with the PTAT core at 4 against 32 units.
     - dac_law over ten mismatch samples at typical.
     - Simulated: the code needed spreads by 1.03 codes (sigma) with the PTAT bias drawing too.
   * - T5
     - The fed-forward loads overran the CMFB at low codes at ff, -40 C, 3.6 V (fixed 11 % under-copy of the load reference).
     - high
     - The load reference copies one load unit at its own VSD through a pMOS cascode held near VCM; the fixed trim is gone.
     - dac_law load ratio 0.89 to 1.09 at seven corners; cmfb rows.
     - Ten mismatch samples at the crossing all calibrated (codes 11 to 18) with no runaway, but the CM phase margin was 44.8 degrees without mismatch and 37.9 to 53.8 with it. The CM compensation caps were enlarged to 8 x 40 um and the CMFB pair narrowed to one tail unit, and the crossing row of signoff/doublet.toml is met on the extracted cell (47.7 degrees, three attempts in the note on the CM loop phase margin at ff and -40 C). The mismatch run was not repeated with the larger caps.
   * - T6
     - A mean within 0.5 % and a sigma of 1.5 % cannot both hold reliably over ten samples, and the replica's chord error is not budgeted.
     - medium
     - The mean is set through C_R from the ten-sample run; the chord error is part of the spread recorded per corner.
     - fc_mismatch runs note.
     - Mean and sigma per attempt in the fc_mismatch runs note.
   * - T7
     - Reset code 9 is far from the typical code under the new law.
     - low
     - NOMINAL_CODE is 14.
     - Logic testbench.
     - Covered now.
   * - W1
     - ss MOS with wcs passives at 125 C and VDDA 3.0 V, code 31 (static deck): node 1 settles at 1.05 V against VCM 1.64 V, G1's HBTs saturate and G3's tails fall into triode, and a start from standby ends in the same state. Node 1 sits 146 mV under VCM at code 24 and 263 mV at code 29. The fed-forward loads carry 79 % of I_EE/2 there, and the load drain switch takes 0.5 to 0.63 V, which leaves the CMFB mirror's output device at the edge of triode. The cell before the drain switches sat 150 mV low at the same point without latching.
     - high
     - The operating point showed the cause elsewhere than the switch drop. The CMFB tail was switched in its source and lost 13 to 19 % of its current there, and the load reference's sink cascode was squeezed by the loop node, so every load unit carried 7 % too little at code 31. The CMFB tail is now switched in its drain, and the load reference follower is wider, with its loop capacitor retuned for settling. Node 1 sits 95 mV under VCM at code 31 and nothing saturates. A load switch copy in the reference moved vload by 1 mV and was not kept (note on the common mode at ss, wcs and 125 C).
     - Static deck at codes 16 to 31 and calibration at the crossing ss_hot_low_supply_wcs of benches/blocks.toml; dac_step at the three corners and ff, -40 C, 3.6 V.
     - Common mode repaired. The calibration there still ends at code 31 with 21.07 MHz, because the replica reads Gm about 10 % low at 125 C (pending list).
   * - W2
     - The load drain switch drops 0.27 V at typical code 16 and 0.55 V at code 31, and the tail drain switch 0.05 to 0.12 V. The loads keep 0.88 to 1.19 V of VSD against the plan's 1.3 V, and the common emitters fall to 0.51 V at slow_cold, codes 27 and 31.
     - medium
     - The cell's comments give the measured drops. Every tail, load and CMFB device stays saturated at the three corners.
     - Static decks at the corners (review scratch runs), and the static deck of W1 at ss, wcs, 125 C and 3.0 V, where the loads keep 0.18 V above VDSAT at code 31 after the repair of W1.
     - Recorded. The switch drops are unchanged.
   * - W3
     - At the filter start, typical, 3.6 V, the tails conduct about 15 ns before the load switches. Node 1 falls to 0.90 V, the common emitters of G2 and G3 to 0.13 V, and pin vcm dips from 1.54 to 1.22 V through the nMOS hold switches, whose gates follow the slow enb. At ss, wcs, 125 C, 3.0 V the gap is 25 ns and vcm dips by 0.46 V.
     - medium
     - None yet. The stress testbench peaks at 1.335 V, so no HBT is overstressed, and vcm has recovered to 4 mV by the first trial.
     - Stress testbench; a turn-on transient reading v(vcm).
     - Open as a design note; no row depends on it.
   * - W4
     - With FILTER_WAIT 20 the filter and replica start 80 ns before the first reset. At the start of the MSB integration vtail is 3 mV off (about 0.2 LSB) and vcm 4 mV.
     - low
     - None. The calibration rows are met at the corners and over ten mismatch samples.
     - Calibration and fc_mismatch rows.
     - Covered by the rows.
   * - W5
     - optran 0 0 0 100n 1u 0 skipped the usual operating-point steps, failed at several corners and changed the first CM loop figure of cell_cmfb.
     - medium
     - The static decks keep the usual steps and use a 2 us transient only as the last fallback (optran 1 1 1 100n 2u 0). cell_cmfb then gives the same margin as without it (56.5 degrees at typical).
     - cell_cmfb and the static command testbenches.
     - Covered now.
   * - W6
     - Turned off from the state of W1, the nodes jumped to 2.48 V and vcm to 1.92 V for about 200 ns.
     - low
     - Follows W1. After its repair the static deck finds no collapsed state at any code there.
     - Stress testbench at that crossing (not run).
     - The state it starts from no longer occurs. The turn-off itself was not run again.
   * - W7
     - In standby ea, eb, ct, cts and cd hold their voltage by leakage only, and that charge is dumped at enable.
     - low
     - None; their charge is part of the start measured by the stress testbench.
     - Stress testbench.
     - Recorded.
   * - P1
     - pd raised in run at ss, wcs, 125 C, 3.6 V: the bias stopped before the filter, and G1 reached 1.57 V.
     - high
     - Bias held 35 to 90 ns after ben falls.
     - Rows vce_max_power_down_run and vce_max_power_down_run_slow_hot.
     - Covered now.
