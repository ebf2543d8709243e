Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it. Their findings R1 to R10 were fixed in the plan. A second reading of the plan gave cases S1 to S5, and the first integration of the whole circuit gave N1 to N3, which changed the architecture and are reviewed here the same way. Each row names the test or run that covers it and whether that run exists now.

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
     - Runs in CI and misses (19.32 to 21.16 MHz, sigma 3.2 %, see the fc_mismatch runs note). Judged when corners and mismatch are closed.
   * - R2
     - The same row: G5's offset (2.1 mV sigma) against a 20 mV V_R moves the code by 10 %, the preamplifier's 5.2 mV against 200 mV by 2.6 %.
     - high
     - G5 is chopped at mid-window (input taps and C_R connection swapped together). The preamplifier is auto-zeroed in the two reset cycles.
     - Row fc_mismatch; a ten-sample comparator run of its offset after auto-zero.
     - Chopper and auto-zero built. The comparator's ten-sample run is open.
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
     - The VDDD monitor forces every up-shifter to its power-down value until VDDD is valid.
     - Stress testbench with both supply orders; start-up testbench after a supply ramp.
     - Covered now.
   * - R8
     - A code step on the shared gate lines settles too slowly for the two reset cycles.
     - medium
     - Low-impedance drivers on V_TAIL and V_LOAD.
     - tail_dac full-scale step, settling time recorded beside its testbench.
     - The first-cut DAC settles a full-scale step in about 55 ns on V_TAIL and 96 ns on V_LOAD against 40 ns (dac_step testbench at typical). Open and on the pending list.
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
     - A thick-oxide pMOS switch in the IP feeds the controller, the interface buffers and the VDDD side of the shifters from vddl, and is opened by pd. The monitor watches vddl, so the controller is held in reset until its own supply is valid.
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
     - filter_en and cal_en rise twelve cycles after en is seen, once VCM has settled, so the integrating nodes start from VCM. The trials still start after 24 cycles.
     - Row vce_max; the logic testbench checks the twelve cycles.
     - Covered now. The highest VCE is now in G2 at the filter start at typical and 3.6 V, about 25 mV under the limit, so the crossing runs must look at it.
