# CM loop phase margin at ff and -40 C

The load reference was redone because the fed-forward loads overran the CMFB at low codes at ff, -40 C and VDDA 3.6 V. We then ran the cmfb testbench (real bias, wake-up with the logic acting, CM loop measured at the code found) at that crossing with ten mismatch samples, schematic:

    signoff sim benches/blocks.toml cmfb --corner ff_cold_high_supply --samples 10 -j 2

Every sample woke, calibrated (codes 11 to 18) and held its common mode, so the runaway is gone. The phase margin was not, though. Without mismatch the node-1 loop held 44.8 degrees with its crossover at 28.6 MHz, and the ten samples spread from 37.9 to 53.8 degrees (sigma 5.4). The fast MOS at -40 C raise the CMFB pair's gm more than they raise the mirror pole, so the crossover comes close to that pole.

## Fix

The CM compensation caps on outp and outn went from 8 x 8 um to 8 x 12.5 um (97 to 152 fF each), which lowers the crossover. They also add 27 fF of differential capacitance per cell, so the halves of C1 and C2 and C_R were made smaller by exactly that much (C1 halves 41.34 to 41.12 um, C2 halves 28.28 to 27.96 um, C_R 48 to 47.81 um). The filter's differential capacitances and the ratio that the calibration relies on are therefore unchanged to the first order. In the layout the cap grows upward from the same bottom edge, so no wire moved (DRC and LVS of `signoff run signoff/doublet_gm.toml --only drc,lvs` pass).

| CM caps | code | pm_deg | ugf_node1_mhz | pm_node2_deg |
|---|---|---|---|---|
| 8 x 8 um | 15 | 44.8 | 28.6 | 64.4 |
| 8 x 12.5 um | 15 | 48.1 | 23.4 | 64.9 |

Both rows are `signoff sim benches/blocks.toml cmfb --corner ff_cold_high_supply --samples 0`, schematic.

## Still open

The crossing is now a row of signoff/doublet.toml (cmfb_phase_margin_fast_cold_high_supply), the fast_hot corner with its passives and HBT corner taken to -40 C and 3.6 V, judged on the extracted cell. There it misses (`signoff sim signoff/doublet.toml cmfb --corner fast_hot --samples 0`, extracted doublet_gm):

| corner | code | pm_deg | ugf_node1_mhz | pm_node2_deg |
|---|---|---|---|---|
| fast_hot, 125 C | 8 | 51.2 | 19.2 | 61.7 |
| fast_hot at -40 C and 3.6 V | 9 | 38.6 | 15.9 | 54.0 |

The crossover there is lower than at ff_cold_high_supply on the schematic, so a second pole has come down, not the crossover up, and larger caps alone will not restore 45 degrees. The low code of this crossing (9, against 15 with typical passives) gives the mirror node of the CMFB its smallest current. The row stays on the pending list with this figure. The same CMFB mirror is behind the filter-start VCE peak (see that note), so both point at a CM loop that does not hang on a slow mirror node. The mismatch spread was not rerun with the larger caps, and with a sigma of about 5 degrees some samples would still fall under 45 degrees there. The specification judges this row without mismatch.

A probe on the schematic at the same crossing (ff, -40 C, 3.6 V, VDDD 1.32 V, with the bcs passives and HBT of fast_hot), with copies of the cells in which only the CM caps changed and C1, C2 and C_R did not, gave with the cmfb testbench:

| CM caps | code | pm_deg | ugf_node1_mhz |
|---|---|---|---|
| 8 x 12.5 um (as drawn) | 8 | 40.9 | 19.6 |
| 8 x 20 um | 8 | 44.6 | 15.6 |
| 8 x 30 um | 9 | 48.3 | 13.0 |

The extracted cell reads about 2 degrees under the schematic here (38.6 against 40.9), so caps of about 8 x 30 um would just reach 45 degrees on the extracted cell, at the cost of about 100 fF more differential capacitance per cell to take out of C1, C2 and C_R and a slower CM loop. That is a stop-gap, and we did not take it in this pass. The probe was run from a configuration and cell copies under build/, which are not kept.

## Second attempt: larger caps and a narrower CMFB pair

The drain switches of the filter start raise the cells' output resistance, and with it the CM loop gain. The crossover at the crossing moved up, and the 8 x 30 um caps that gave 48.3 degrees in the probe above gave 44.3 degrees (code 9, ugf 14.0 MHz). We probed two more cells at the same crossing with the cmfb testbench (schematic, a configuration and cell copies under build/ that are not kept):

| CM caps | CMFB pair | code | pm_deg | ugf_node1_mhz |
|---|---|---|---|---|
| 8 x 30 um | 20/1 um | 9 | 44.3 | 14.0 |
| 8 x 40 um | 20/1 um | 10 | 47.8 | 12.1 |
| 8 x 30 um | 10/1 um | 9 | 49.4 | 12.5 |

We took 8 x 30 um caps and a CMFB pair of one tail unit each (xmcs, xmcr 10/1 um). The narrower pair lowers the loop gain and the load on cmx, and needs no more area. In the layout the pair sits side by side between two dummies, where it had a common centroid of two units each. The caps grew upward from the same bottom edge. C1 and C2 were made smaller by the caps' extra differential capacitance (C1 halves 41.12 to 40.26 um, C2 halves 27.96 to 26.68 um).

On the extracted cell the crossing row then read 44.4 degrees (code 9, `signoff run signoff/doublet.toml`), 5 degrees under the schematic probe, with 56.1, 60.6 and 52.7 degrees at typical, slow_cold and fast_hot.

## Third attempt: 8 x 40 um caps

The caps went to 8 x 40 um, again growing upward from the same bottom edge (DRC and LVS pass), and C1 and C2 were trimmed by the extra differential capacitance (halves 39.76 um and 25.92 um). The extracted cell then holds 47.9 degrees at the crossing (code 9), and 57.3, 61.5 and 54.3 degrees at typical, slow_cold and fast_hot (`signoff run signoff/doublet.toml`, before C_R was re-centred as below).

The same run showed that G5's CM caps do not add to C_R as the filter's caps add to C1 and C2. C_R had been trimmed by G5's extra differential capacitance as well, and every mismatch sample then calibrated about one code higher, with the mean at 20.71 MHz. G5's output chopper swaps its outputs against C_R at mid-window, so the charge on G5's own output capacitance is lost at each swap rather than added to the ramp. C_R is therefore set from the mismatch mean alone (fc_mismatch runs note).

