# HBT VCE at the filter start

The vce_max row (at most 1.5 V on every npn13G2, stress testbench at 3.6 V) was met by the first circuit with 1.476 V. With the exponential tail DAC and the new comparator it was missed, and the fourth attempt below meets it again. Every run below is `signoff sim signoff/doublet.toml stress --corner CORNER --samples 0`, with doublet_gm extracted and every other block on its schematic.

## What the peaks are

- At fast_hot the peak was in the comparator. Its cause and fix are in the comparator VCE note (input HBT switched off at fast_hot).
- At typical and slow_cold the peak is in the units of G3, 0.06 to 0.24 us after filter_en rises, in every wake-up (from standby, and from power-down with en already high).

When filter_en rises, the four cells switch their tail gates onto V_TAIL and their load gates onto V_LOAD in the same nanosecond. The tails are on within about 10 ns. The loads lag, for two reasons. The load gates of four cells hold more charge than the V_LOAD line, so the line jumps from 2.53 to 3.38 V and takes about 30 ns to come back. The CMFB mirror node of each cell starts at VDDA and is discharged by the CMFB pair's I_EE/16 alone, which takes 15 to 30 ns, and until then the mirror adds none of its eighth of the load current. The CMFB has an authority of about 12 %, so the integrating nodes fall to about 0.5 V and then overshoot to 1.8 V as the mirror catches up. Node 2 peaks while node 1, which feeds G3's bases, is still near 1.0 V, so G3's VCE reaches 1.6 V.

## Attempts

| attempt | change | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| before | DAC enabled with the filter | 1.60 V | 1.72 V | 1.82 V |
| 1 | tail DAC enabled with the bias, so its lines have settled in standby | | | 1.68 V (comparator) |
| 2 | attempt 1 and the comparator's stack resistors at 65 kohm | 1.603 V (G3) | 1.719 V (G3) | 1.356 V (filter) |
| 3 | the filter start itself, trials below | 1.55 V at best (trimmed deck) | not run | not run |

The slow_cold run of attempt 2 also had the larger CM compensation caps. The trials of attempt 3 used a trimmed copy of the stress deck (the wake-up from power-down with en high only, typical, 3.6 V, the same extracted cell), run with ngspice by hand outside the repository, so their figures compare with 1.59 V in that deck and are not sign-off figures:

| trial | highest VCE in the trimmed deck |
|---|---|
| none (attempt 2 with the present tail DAC and its cal boost) | 1.600 V, G3 |
| filter_en 20 cycles after en instead of 12, so V_LOAD has settled | 1.586 V, G3 |
| tail switch 0.5/8 um, so the tails come on with the loads | 2.46 V, G5 (nodes run up) |
| filter enable through a 30 ns RC | 1.40 V within the 2 us deck, lines dip through the half-on switches |
| filter enable through a 100 ns RC | 2.73 V, G5, the filter still starting in the first trial |
| 20 pF on V_LOAD | V_LOAD not settled by the filter start |
| capacitors from filter_en and its complement onto V_TAIL and V_LOAD (1 pF and 0.25 pF in all) | 1.546 V, G2 |
| the same with 2 pF and 0.5 pF | 2.46 V, G5 (nodes run up) |
| a 0.15 pF kick from enb onto each cell's CMFB mirror node, with the line capacitors | 1.61 V, G2 |
| the kick with 0.4 pF from enb onto each cell's load gates | 2.46 V, G5 |

None of these was kept. The start is a race between the tails, the loads and the CMFB mirror of five cells, and every trial that moved one of them moved the nodes past a rail in one direction or the other.

## Fourth attempt: switches in the drains

We first tried a CMFB of pMOS that steers a tail of four load units between the outputs and vssa, with no mirror node. In the trimmed deck it changed nothing (1.595 V against 1.600 V in G3), and its pair needed 1.4 V of VSG with the well on vdda, which leaves no headroom at 3.0 V. The trimmed deck then showed where the dip comes from. In a wake-up from power-down with en high, the filter started 12 cycles after en while V_LOAD was still at 3.45 V, because the DAC takes up to 394 ns to start. In a wake-up from standby the lines had settled, but the gate charge of the loads and of the tails still moved both lines at the start.

The fix has four parts, all in the schematic and the drawn cell:

- Each doublet_gm switches its tails and loads in their drains (xmsa, xmsb, xmsc and xmsp, xmsn), and every tail and load gate stays on vtail or vload. No line moves at the start any more. The mirror node no longer starts at VDDA either, since its pull-up is gone.
- The controller starts the filter and the replica 20 cycles after en instead of 12 (FILTER_WAIT), so V_LOAD has settled in every wake-up. The trials still start after 24 cycles, so the wake-up time does not change.
- The loads' drain switches get their own complement of filter_en with a slow falling edge (xpfs, xnfs in kutra_doublet), so they close over about 20 ns after the tails. With both edges fast, the charge of the load drains (held at VDDA while off) lifted the nodes to 2.4 V.
- The output buffer closes its input switches over about 100 ns, so its emitters follow the filter instead of pulling node 2 down through saturated followers. Its collector node now sits 0.2 V instead of 0.3 V above the input common mode, which leaves room for the jump of that node when the filter turns off and the inputs fall faster than the 4 pF outputs.

Trials in the trimmed deck (typical, 3.6 V, schematic cell):

| trial | highest VCE |
|---|---|
| drain switches, 12 cycles | 1.17 V, buffer |
| drain switches, 20 cycles, both switch edges fast | 1.68 V, G1 (nodes lifted to 2.4 V) |
| drain switches, 20 cycles, slow load switch edge | 1.20 V, buffer |
| the same, 12 cycles | 1.61 V, G3 (V_LOAD not settled) |

The stress testbench, `signoff sim benches/blocks.toml stress --corner CORNER --samples 0` on the schematic, gave 1.538 V at typical with the buffer collector at 0.3 V, and then with the 0.2 V lift:

| corner | highest VCE | where |
|---|---|---|
| typical | 1.335 V | buffer follower |
| slow_cold | 1.333 V | buffer follower |
| fast_hot | 1.374 V | comparator |

At fast_hot the first runs stopped with a time step too small at the moment the filter turned off. The buffer's slower enable had also slowed the fall of its base switches' gate, so the bases were still on node 2 while the collector node was pulled to vssa. The base switch gate falls fast again (xmndel 2 um) and the run completes.


With the 8 x 40 um CM caps of the CM loop note, the extracted cell in `signoff run signoff/doublet.toml` gives 1.294 V at typical and at slow_cold (output buffer follower) and 1.376 V at fast_hot (comparator input), so the row is met at every corner. The crossings were not run again with this cell (crossings note).
