# HBT VCE at the filter start

The vce_max row (at most 1.5 V on every npn13G2, stress testbench at 3.6 V) was met by the first circuit with 1.476 V. Since the exponential tail DAC and the new comparator it misses. Every run below is `signoff sim signoff/doublet.toml stress --corner CORNER --samples 0`, with doublet_gm extracted and every other block on its schematic.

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

None of these was kept, and the row stays unmet. The start is a race between the tails, the loads and the CMFB mirror of five cells, and every trial that moved one of them moved the nodes past a rail in one direction or the other. A cell whose CMFB can hold the start needs a different CM loop, for example a CMFB that steers current around zero instead of adding an eighth of the load current, so that nothing in the cell waits on a node that starts at VDDA. That changes the drawn cell and its layout, and is the next step.
