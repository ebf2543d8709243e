# fc_mismatch runs

The row fc_mismatch asks that ten fixed-seed mismatch samples at typical all calibrate to 19 to 21 MHz. Every run below is the calibration testbench over the same ten seeds (`signoff sim signoff/doublet.toml calibration --corner typical --samples 10`, or a full `signoff run`).

## Runs of the first circuit

These three runs were not aimed at the spread, and they do not count as attempts at the row.

| run | design | corner frequencies of the ten samples | outside |
|---|---|---|---|
| 1 | first integration, C_R 48.4 um square | 19.4 to 22.8 MHz | above 21 MHz |
| 2 | revised tail DAC, C_R 47.6 um square | 18.89 to 20.91 MHz | one below 19 MHz |
| 3 | reset dummies in the replica, filter started after VCM | 19.32 to 21.16 MHz, mean 20.25 MHz, sigma 0.65 MHz (3.2 %) | two above 21 MHz |

With mismatch confined to one block at a time, the comparator alone spread the code from 7 to 13 (sigma 3.9 %), the five cells 1.7 %, their HBTs alone 1.8 %, the replica's string, C_R and switches 0.9 % and the bias blocks 0.5 %.

## Attempts at the row

| attempt | what changed, and why | corner frequencies | mean, sigma | outside |
|---|---|---|---|---|
| 1 | Comparator auto-zeroed at its decision point with a gain of 24 to the latch (its share was the largest), degeneration raised to k near 1.6 with emitter resistors of twice the area, exponential trim law (smaller steps near the typical code), ramp held during strobe. doublet_gm extracted. C_R 47.6 um square. | 18.90 to 20.31 MHz over eight samples; samples 3 and 4 did not run (the kit's isolbox model in cm_ref stopped the power-down operating point) | 19.66 MHz, 0.42 MHz (2.1 %) | sample 2 at 18.90 MHz |
| 2 | C_R 48 um square, to move the mean of attempt 1 up by 1.7 %. The kit's isolbox model in cm_ref replaced by its p-well junction alone. | extracted: 19.65 to 20.72 MHz over eight samples; samples 3 and 4 stopped in the power-down operating point. Schematic (`--schematic`), same seeds: 19.68 to 20.48 MHz, all ten | schematic: 20.08 MHz, 0.21 MHz (1.0 %) | none of those that ran |
| 3 | Own copy of signoff's extraction with selft=0 on the HBTs, as in the schematic, and a wake-up that runs once more at the default gmin when the power-down operating point stops (see the note on the extracted operating point). No change to the circuit. | extracted: 19.72 to 20.79 MHz, all ten | 20.14 MHz, 0.33 MHz (1.6 %) | none |

Attempt 3 is the `signoff run signoff/doublet.toml` of the project as committed, and the row is met on the extracted cell. The aims of a sigma of at most 1.5 % and a mean within 0.5 % of 20 MHz are missed narrowly (1.6 % and +0.7 %). The schematic gave 1.0 % with the same seed numbers (attempt 2), but the extracted netlist lists its devices in another order and so draws other samples, and we have not separated how much of the difference is the layout and how much the draw. Ten samples give the sigma to about 25 %.

## After the review repairs

The later changes were not aimed at the spread: the tail DAC running with the bias, its start-up path and its cal boost, the comparator's stack resistors at 65 kohm, and the larger CM caps with C1, C2 and C_R trimmed by the same differential capacitance. The clean-clone CI run of that circuit (`signoff run signoff/doublet.toml`, extracted doublet_gm) gave:

| run | corner frequencies of the ten samples | mean, sigma | outside |
|---|---|---|---|
| review repairs | 19.87 to 20.98 MHz, all ten (codes 12 to 21) | 20.40 MHz, 0.32 MHz (1.6 %) | none |

The row is met, but sample 5 lies 21 kHz under 21 MHz, and the mean is 2 % above 20 MHz while the nominal typical point calibrates to 20.17 MHz. Four samples of the same run with the cal boost taken out (20.59, 20.44, 20.52 and 19.61 MHz, stopped after four) moved as much in both directions, so the boost is not what raised the mean. The margin to the row's upper end is the first thing to restore in the next pass, by centring C_R on the mismatch mean as in attempt 2.

## Drain-switched cells

The filter-start repair (note on HBT VCE at the filter start) moved the load drains off the integrating nodes, and the matched PTAT core and tail DAC changed the bias chain. A full `signoff run signoff/doublet.toml` with C_R at 47.07 um, stopped after the first five samples, gave 20.59, 20.77, 20.35, 20.57 and 21.27 MHz (mean 20.71 MHz), with the corners at 20.59 (code 17), 20.54 (28) and 20.87 MHz (9). The drain capacitance that left the filter's nodes lowered C1 and C2 more, in proportion, than it lowered C_R, so the corner rose against the replica.

| attempt | what changed, and why | corner frequencies | mean, sigma | outside |
|---|---|---|---|---|
| 4 | C_R 46.26 um square, 3.4 % less area, to bring the mean of the five samples above to 20 MHz. | 19.80 to 20.85 MHz, all ten (codes 14 to 18) | 20.23 MHz, 0.43 MHz (2.1 %) | none |
| 5 | CM caps 8 x 40 um for the CM loop at ff and -40 C, with C1, C2 and C_R trimmed by the caps' differential capacitance (C_R 45.83 um). Not aimed at the spread. | 19.79 to 21.72 MHz (codes 14 to 19) | 20.71 MHz | samples 5, 7 and 9 above 21 MHz |
| 6 | C_R 45.04 um square, 3.4 % less area than in attempt 5, because G5's CM caps lose charge at the chopper swap and do not add to C_R (note on the CM loop phase margin at ff and -40 C). | 19.31 to 20.85 MHz, all ten (codes 13 to 17) | 20.08 MHz, 0.52 MHz (2.6 %) | none |

Every sample of attempt 4 calibrated exactly one code lower than with C_R at 47.07 um, and most samples of attempt 5 one code higher than in attempt 4. A C_R step of 3.4 % is about 1.6 codes at typical, so the mean moves in steps of a code with the truncation, and ten samples place it only to about a third of a code.

Attempt 6 is the `signoff run signoff/doublet.toml` of the project as committed. The row is met and the mean is within 0.5 % of 20 MHz, but the sigma of 2.6 % misses the 1.5 % aim, against 1.6 % before the drain switches. The corners calibrate to 20.14 MHz (code 16), 19.95 MHz (26) and 20.28 MHz (8). We have not yet split the larger spread between the cells, the rematched bias chain and the draw of ten samples.
