# Tail DAC settling within two reset cycles

A full-scale code step (0 to 31 with cal rising, and back) must settle both gate lines to a quarter LSB within 40 ns. With the line loads of five cells in the dac_step bench (45 tail gates and 70 load gates behind their series switches, roughly 2 pF on vtail and 5 pF on vload as estimated from the slew rates), the first cut took about 100 ns.

Three causes were found and two were removed:

- The 30 uA five-transistor drivers slewed at their tail current. Both drivers are now current-mirror OTAs with an adaptive tail, which raises the slew current about fourfold during a step and returns to 8 uA at rest.
- The DAC array kicked its own bias. See the note on DAC switch charge on vpb. A second kick of the same kind came from the 49 um driver tail sources, whose drains swing on every step, so those now hang on their own diode vpt.
- vload settles at the small-signal rate of its driver. With 16 uA in each output device the driver has about 0.45 mS into 5 pF, a time constant of about 11 ns, so the last 20 mV take some 35 ns. Reaching 40 ns needs about twice the output current, which the current budget of the IP does not allow.

vtail now meets a quarter LSB at 40 ns at typical and fast_hot and misses it slightly at slow_cold (0.33 LSB, 41 ns). There the last millivolts settle with a time constant of about 7 ns, set by the quiescent Gm of the vtail driver. A wider cascode on its source side and a larger adaptive gain (0.85) were tried in a copy of the slow_cold deck and changed nothing. vload stays 2 to 6 LSB off at 40 ns. An error on vload should only move the common mode of each cell, which its CMFB corrects, but the filter was not run with the logic to confirm what a trial sees.

## Exponential DAC, drivers raised while cal is high

The exponential DAC kept the five-transistor followers of the first cut (60 uA vtail tail, 90 uA vload tail). It settled a move of eight codes in 33 to 42 ns on vtail and 53 to 66 ns on vload. A scratch run of the testbench at typical, with the internal nodes saved, showed two parts of the same size on vtail: vtref itself needs about 20 ns to come within 2 mV (the npt mirror at I_EE/16), and the follower adds its own time constant of about 10 ns. On vload the follower was the larger part (about 13 ns), with a slow tail of 2 to 3 mV from the load reference loop on top.

Run current could not grow, so the drivers get more current only while cal is high:

- A bias line of its own (vpc, vnc) is fed from a 10 uA copy of itail through a switch on cal. It adds 180 uA to the vtail pair's tail and 120 uA to the vload pair's tail.
- The extra current of each side of a pair is taken out again before the mirror (nMOS sinks on nta and vtail, pMOS sources on nla and vload). The mirrors then carry their run currents in both states. A first version without these sinks shifted I_EE by up to 2.8 % (half an LSB) between cal high and low at code 0 in a scratch run of dac_law at typical, which the calibration would have carried into the run. With them, the shift is at most 0.6 % (0.1 LSB) at code 0 and under 0.3 % at codes 13 and 31 (`signoff sim benches/blocks.toml dac_law --corner typical -j 1 --out build/signoff/law_tt`, `i_ee_cal_code*` against the previous netlist).
- More follower bias on vlref during cal was tried in a scratch run and made both lines slower (about 3 ns more), so it was dropped.

The follower's time constant on vtail fell to about 6 ns, and vtail now meets 40 ns at every corner. vload improved by 6 to 7 ns but still misses. What remains there is the load reference loop and the switch of each cell in series with its load gates (an estimated 5 kOhm into 0.8 pF), neither of which the driver current can reach.

### Fall of cal

When cal falls, the extra tail current stops and the common source node of the vtail pair drops by about 150 mV. That step couples through the gate-source capacitance of the input device into vtref, and vtail follows. The testbench now holds a third DAC at code 16 and lets only cal fall (at 1500 ns). The previous netlist, run by hand in the same testbench at typical, moved by the half unit alone and settled in 16 to 20 ns. The new one kicks vtail by up to 3.5 LSB beyond the two levels and is back within a quarter LSB after 29 to 36 ns. In scratch runs a slow release of the line (a pull-up of 1 um by 20 um on vpc) cut the kick to about 1 LSB but stretched it to more than 60 ns, so the fast release stays. The kick ends well inside the 200 ns that the wake-up allows the filter after cal_done, and the calibration at typical finds the same code and corner as before.

### Results

Runs: `signoff sim benches/blocks.toml dac_step --corner CORNER -j 1 --out build/signoff/step_CORNER`, schematic, with CORNER typical, slow_cold and fast_hot. Settling is the last exit from a quarter LSB of the final current of one tail unit and one load unit.

| Corner | vtail, 8-code moves (ns) | vload, 8-code moves (ns) | vtail, full scale (ns) | vload, full scale (ns) | Cal fall kick, settled (LSB, ns) | DAC current, run / cal (uA) |
|---|---|---|---|---|---|---|
| typical | 24.8 to 31.3 | 46.8 to 50.7 | 46.1 to 53.9 | 68.4 to 81.4 | 3.5, 31 | 267 / 593 |
| slow_cold | 30.3 to 35.1 | 55.6 to 58.6 | 50.2 to 59.3 | 76.3 to 96.2 | 3.5, 36 | 185 / 413 |
| fast_hot | 23.9 to 30.1 | 45.8 to 49.7 | 44.3 to 51.9 | 67.6 to 79.3 | 3.4, 29 | 399 / 877 |

The full-scale columns cover the step at the fall of cal (16 to 0), 0 to 31 and 31 to 0. The run current is taken at code 16 after cal has fallen (`tail_dac_run_ua`) and the cal current at code 16 with cal high (`tail_dac_on_ua`). The cal boost adds about 330 uA at typical during the calibration, on top of the 0.3 mA of the replica and comparator, so the IP draws about 1.8 mA while cal is high. The enabled-current row is taken after calibration and is not affected.

vload still misses 40 ns by 6 to 19 ns. The whole calibration at typical (`signoff sim signoff/doublet.toml calibration --corner typical --samples 0 -j 1 --out build/signoff/cal_tt`, doublet_gm extracted) finds code 16 and 20.175 MHz, the same code and corner as the design before this change, whose vload settled 6 to 7 ns later. An error on vload should move only the common mode of the replica, which its CMFB takes up, and not its Gm. At typical the residual does not move the decision by a whole code. This was not run at the other corners.

Without the cal boost the same testbench (netlist of this note with the CAL BOOST block removed, `signoff sim benches/blocks.toml dac_step --corner CORNER`) starts in 409 ns at fast_hot, 521 ns at typical and 692 ns at slow_cold, so the boost is also what brings the start inside the 520 ns before the first trial at slow_cold. It stays.

## Load line kicked by its own driver

The cells now switch their tails and loads in the drains, so every tail and load gate stays on vtail and vload in every mode where the DAC runs. The dac_step testbench was changed to match. Each of its three DACs drives the gates of five cells directly (45 tail units of w=10u l=1u and 70 load units of w=10u l=2u, with one unit of each measured) and 100 fF of wire, with no series switch. The start-up section had 16 pF and 10 pF and the cal-fall section 2 pF and 5 pF in their place. The previous netlist in the new testbench settles the eight-code moves in 23 to 31 ns on vtail and 44 to 55 ns on vload, and starts in 211 to 370 ns (base rows of the table below), so removing the cell switches alone does not bring vload in.

A scratch run at typical with the internal nodes saved showed where vload lost its time. vlref rang with a period of about 25 ns and was still 10 mV off 35 ns after the edge, and vload followed it. With the vload driver's input gate fed from an ideal copy of vlref, vlref settled without overshoot, within 4 mV after 25 ns. The slewing driver kicked vlref through the gate charge of its 100 um by 0.7 um input device, and the load reference loop took the kick back slowly.

We tried these, each in a scratch copy of the testbench at typical (moves at 300, 600 and 900 ns):

- A 1 pF capacitor on vlref to swallow the kick. The follower pole fell inside the loop, and vload rang for 79 to 93 ns. Dropped.
- A vload input pair of 40 um by 0.5 um instead of 100 um by 0.7 um. vload settled in 28 to 40 ns. Kept.
- With that pair, a follower six times wider. The loop node moved up by 250 mV and vload took 32 to 46 ns. Dropped.
- The damping resistor of the loop. With 40 um instead of 25 um a slow tail remained (33 to 39 ns), with 15 um vload settled in 26 to 30 ns. A smaller loop capacitor (9 um or 10 um square) rang. Kept at 15 um and 12 um square.

The matching work on the converter (see the tail DAC law note) then slowed vtref. More output HBTs load vb. With 64 and 64 units at the old I_REF of 6.7 uA (and a 1:2 mirror into the two-unit diode), vb was still 1.8 mV off 10 ns after a move, three times as far as before, and vtail took 34 to 37 ns and vload 40 to 46 ns. The turnaround now runs at I_EE/4 from a 1:1 ratio of 48 reference and 48 output HBTs, and I_REF was raised to 10.4 uA with R_X retuned to keep the law. vb is 1.1 mV off after 10 ns, and vtail settles faster than before because the vtref diode carries four times the current.

The run current grew with the I_EE/4 branches, so the driver tails were cut to 40 uA (vtail) and 60 uA (vload). The drivers now draw about 110 uA in run, close to the 100 uA of the plan, and the whole DAC draws 35 uA more than before at code 16. With the cal boost the pairs still get 220 uA and 180 uA during the SAR trials.

The smaller vtail tail and the long vtail mirror (for offset, see the law note) made the cal-fall kick worse, 4.9 LSB at typical in a scratch run against 4.6 LSB for the previous netlist in the same run. The kick came from the sinks on nta and vtail stopping about 5 ns before the extra tail current, because the vpc line (about 1 pF of gates) was released by a 1 um pull-up. An 8 um pull-up stops both together, and the kick fell to 2.0 LSB in the same scratch run.

### Results

Runs: `signoff sim benches/blocks.toml dac_step --corner CORNER --samples 0 --out build/signoff/step_CORNER`, schematic, new testbench. The base rows are the previous netlist in the new testbench (`--out build/signoff/base_CORNER`).

| Corner | Netlist | vtail, 8-code moves (ns) | vload, 8-code moves (ns) | vtail, full scale (ns) | vload, full scale (ns) | Start from en (ns) | Cal fall kick, settled (LSB, ns) | DAC current, run / cal (uA) |
|---|---|---|---|---|---|---|---|---|
| typical | base | 23.8 to 30.6 | 44.3 to 50.6 | 40.3 to 53.0 | 60.4 to 70.5 | 298 | 4.2, 27 | 267 / 593 |
| typical | new | 18.1 to 19.0 | 25.2 to 26.5 | 41.6 to 46.7 | 49.9 to 70.4 | 298 | 1.7, 27 | 303 / 603 |
| slow_cold | base | 28.7 to 34.4 | 49.5 to 54.9 | 49.3 to 69.4 | 64.5 to 74.5 | 370 | 4.2, 31 | 185 / 413 |
| slow_cold | new | 21.9 to 24.8 | 32.2 to 36.2 | 39.4 to 51.6 | 54.9 to 74.9 | 376 | 1.9, 30 | 209 / 424 |
| fast_hot | base | 22.8 to 29.3 | 45.0 to 50.7 | 38.5 to 50.8 | 59.9 to 68.8 | 211 | 3.9, 26 | 399 / 877 |
| fast_hot | new | 16.8 to 17.6 | 25.0 to 29.4 | 40.3 to 44.8 | 52.1 to 69.8 | 198 | 1.5, 25 | 453 / 894 |

Both lines now settle every move of eight codes within 40 ns at the three corners, with at least 3.8 ns to spare on vload at slow_cold. The full-scale steps with cal low still take 39 to 75 ns. With cal low the code changes only once, when the calibration ends, and the wake-up allows the filter 200 ns after cal_done (see the fall of cal above), so they were not pursued. The start from en is within 6 ns of the previous netlist at every corner and stays under 400 ns. The run current at code 16 grew by 35 uA at typical (13 %), the I_EE/4 branches less the smaller driver tails.
