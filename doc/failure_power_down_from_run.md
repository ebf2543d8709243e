# HBT VCE at a power-down from run

pd powers the IP down with en at either level, so pd may rise while the filter runs. The power_down_run testbench wakes the whole circuit from power-down with en high, runs it at the code found with 30 mV held at the input (each input on v(vcm) through 100 ohm), and then raises pd with a 0.3 ns edge at 1.8 us. Its rows hold the highest npn13G2 VCE at VDDA 3.6 V to 1.5 V at the three corners and at ss, wcs, 125 C.

## Cause

Before the repair, `signoff sim signoff/doublet.toml power_down_run --corner CORNER --at vdd=3.6` (doublet_gm extracted, the other blocks on their schematics, trapezoidal integration) gave:

| point | code | highest VCE |
|---|---|---|
| typical, 3.6 V | 16 | 1.213 V, G1 unit xq5, 7.6 ns after the pd edge |
| slow_cold, 3.6 V | 25 | 1.420 V |
| fast_hot | 8 | 1.349 V, in the wake-up, not at the pd edge |
| ss, wcs, 125 C, 3.6 V | 29 | 1.574 V, G1 unit xq5, 10.5 ns after the pd edge |

A copy of the last deck with more nodes saved and VDDD at 1.32 V, run with ngspice by hand outside the repository (1.575 V), shows the sequence. The controller's asynchronous reset takes bias_en and filter_en low together 2 ns after the pd edge. ben is at 0.2 V by 5 ns, and the PTAT core, cm_ref and the tail DAC stop. V_TAIL falls from 1.04 V to 0.10 V by 8 ns, while V_LOAD has only risen from 2.15 V to 2.74 V by 10 ns. fen drives the switch gates of five cells and the buffer and falls more slowly than ben (2.47 V at 5 ns, 0.25 V at 10 ns), so the load switches stay closed until about 10 ns. The loads therefore charge node 1 with the tails already off, and node 1 rises from 1.63 V to 2.40 V. In the same 10 ns the power-down clamp of cm_ref pulls vcm from 1.71 V to 1.14 V, the inputs follow it, and G1's emitters fall from 1.02 V to 0.83 V.

No testbench raised pd in run before. The stress sequence raises pd from standby, 200 ns after en has fallen, when the filter is already off and vcm is still held.

## Fix

kutra_doublet holds the enable of ptat_bias, cm_ref and tail_dac (bhold) for 35 to 90 ns after ben falls (bias_hold_ns of power_down_run, ben to bhold at VDDA/2, at the points below). fen then switches the filter and the buffer off, and the cells' hold switches put node 1 and node 2 on a vcm that is still held, before V_TAIL, V_LOAD and VCM go. bhold follows ben through a 270 kohm rhigh resistor into a 7 x 7 um cap_cmim and the enable gates of the three blocks, and a pMOS driven by the inverted ben raises it within about 1 ns, so the bias turns on as before. At DC bhold equals ben in every mode, so the operating points see the enable that they saw without the hold. The devices are placed last in kutra_doublet, so the mismatch draws of every other device stay as they were.

## Attempts

1. The hold node pulled up through a weak pMOS into a cap to vdda, with one inverter. Placed ahead of the bias blocks, it met the rows at slow_cold, but the power-down operating point failed at typical and 3.6 V and the wake-up at fast_hot stopped at 0.97 us with a time step too small in the PTAT core.
2. The same placed last. typical and fast_hot ran and met the rows, but the power-down operating point failed at tt_high_supply. A nodeset on the two hold nodes alone made it converge, which points at the weak pull-up: gmin stepping draws a weakly driven node towards ground, and a hold node near ground half enables the bias.
3. Attempt 2 with a keeper pMOS on the weak node. The operating point converged, but transients stopped with a time step too small in the PTAT core at 0.97 us at fast_hot and at tt, 125 C, 3.6 V, and 30 ns after the pd edge at ff_cold_high_supply.
4. A hold node discharged through a weak nMOS (0.3/30 um) into a cap to vssa, squared by two inverters. power_down_run ran and met its rows at every point with trapezoidal integration except tt, 125 C, 3.6 V, which stopped with a time step too small at 0.974 us as the comparator latch fired. Every failed transient of attempts 1 to 4 stopped in the same way, on a Newton iteration that did not converge even at a step of 2.5e-21 s. On copies of the failed decks run with ngspice by hand, 40 iterations a time point instead of 10 did not help, and Gear integration ran through (attempt 3 at fast_hot to 1.0 us, attempt 4 at tt, 125 C, 3.6 V to the end). Gear moved the highest VCE at typical and fast_hot by 0.3 and 0.7 mV against the trapezoidal runs of attempt 4, and the sign-off and block configurations now use `method=gear`. A clean-clone `.ci/run` of attempt 4 then met every row except at slow_cold, where the static operating point at the code found (calibration, hd3 and noise) stopped gmin and source stepping and the transient fallback. With the PTAT's enable taken from ben directly the same deck converged, and it converged with the present resistor hold too.
5. The present resistor hold, which met every row in the clean-clone run below.

## Results

`signoff sim signoff/doublet.toml power_down_run --corner CORNER --at vdd=3.6` (extracted doublet_gm) and `signoff sim benches/blocks.toml power_down_run --corner CORNER` (schematic), both with Gear integration and the present hold:

| point | code | bias_hold_ns | highest VCE | where | highest VCE after the pd edge |
|---|---|---|---|---|---|
| typical, 3.6 V | 16 | 62.0 | 1.203 V | comparator xq2, in the calibration | 1.162 V, buffer xqn2 |
| slow_cold, 3.6 V | 25 | 90.4 | 1.172 V | G2 unit xq5, at the filter start | 1.154 V, buffer xqn2 |
| fast_hot | 8 | 37.1 | 1.350 V | comparator xq2, in the calibration | 1.156 V, buffer xqn2 |
| ss, wcs, 125 C, 3.6 V | 29 | 61.6 | 1.344 V | comparator xq2, in the calibration | 1.282 V, G1 unit xq7 |
| tt, 125 C, 3.6 V | 16 | 49.2 | 1.347 V | comparator xq2, in the calibration | 1.123 V, buffer xqn2 |
| tt_high_supply | 15 | 62.0 | 1.206 V | comparator xq2, in the calibration | 1.182 V, buffer xqn2 |
| ss_cold_high_supply | 24 | 90.4 | 1.177 V | buffer xqn2, 4.9 ns after the pd edge | 1.177 V, buffer xqn2 |
| ss_passives_bcs | 8 | 35.2 | 1.309 V | comparator xq2, in the calibration | 1.136 V, buffer xqn2 |
| ff_cold_high_supply | 15 | 74.4 | 1.342 V | G2 unit xq5, at the filter start | 1.224 V, buffer xqn2 |

The last column was read from the same raw files, over the time after the pd edge, with a short script outside the repository. The power-down from run no longer sets the highest VCE at any point but ss_cold_high_supply, where it is 0.32 V under the limit.

The clean-clone `.ci/run` of commit 4b3fec3 gave the same four sign-off figures (1.203, 1.172, 1.350 and 1.344 V), and the stress rows moved by at most 3 mV against the trapezoidal run of commit 62f6f9d (1.289, 1.276 and 1.350 V).
