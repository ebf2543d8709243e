# Exponential tail DAC

The doublet's Gm grows only as about I_EE^(1/(1+k)) because of its emitter degeneration (k near 1.6 with the w=4u l=30u emitter resistors), so a linear DAC gave a corner step of 5.8 % per code at fast_hot. tail_dac now sets I_EE(code) = I_min r^code, which makes the step per code in Gm nearly the same at every code.

## Circuit

- A base and a 5-bit binary trim of PTAT unit currents (I_U = 1 uA at 27 C, copied from itail through a long nMOS mirror) flow into an rppd resistor R_X. The sources are built from 1 um fingers, so the binary weights do not depend on narrow-width effects.
- An npn13G2 converter has a reference group of 48 unit HBTs, diode-connected with their emitters on V_X, and an output group of 48 units with their emitters on vssa. The bases are common, so I_OUT = I_REF exp(V_X / VT) = I_EE/4.
- I_REF (about 10.4 uA) also flows in R_X and is the permanent part of V_X, so V_X stays positive when cal takes half a unit off.
- I_U R_X / VT is ln 8 times R_X / R_P of ptat_bias, scaled by the mirror ratio I_U / 10 uA, so the step per code does not depend on temperature or on the rppd corner.
- An hv nMOS cascode, its gate one VGS above the common base, holds the output collectors near VBE at any VDDA. A 1:1 pMOS mirror of 100 um2 devices turns I_OUT (I_EE/4) around into the vtref diode of two tail units.
- The load reference is one load unit whose drain is held near VCM by a pMOS cascode, with a pMOS follower that shifts the loop node up to the load gate. It copies the loads at their own VSD, so the fixed 11 % under-copy of the old xmlcopy is gone.
- vtail and vload are driven by five-transistor followers with 40 uA and 60 uA tails. The vtail pair is 100 um by 1 um with a 12 um by 6 um nMOS mirror, for offset. The vload pair is 40 um by 0.5 um, small so that its gate charge does not kick vlref (see the note on DAC settling).

With en low, every HBT node (vb, vc, vx) and the cascode gate are pulled to vssa, and the DAC draws 0.09 uA at typical and 0.11 uA at fast_hot.

## Law

The needed I_EE of each corner was found with the gm_cell testbench, the new cell and an ideal PTAT tail current. The old cell at I_EE = 194 uA (the old nominal at typical) gives 482.5 uS, and the new cell gives the same Gm at 202 uA, which is I_EE0. The other corners take the current that the old cell needed there (0.617 to 1.971 times 194 uA, from the design review), converted to the new cell at equal Gm in gm_cell runs at each corner.

| Corner | Needed I_EE at 27 C (uA) | DAC I_min at 27 C (uA) | r | Code | Corner step per code |
|---|---|---|---|---|---|
| typical | 205 | 84.7 | 1.0632 | 14.4 | 2.42 % |
| slow_cold | 375 | 71.7 | 1.0632 | 27.0 | 1.57 % |
| fast_hot | 127 | 100.4 | 1.0625 | 3.9 | 3.22 % |
| ss, -40 C, 3.6 V | 375 | 73.9 | 1.0643 | 26.0 | 1.60 % |
| ff, 125 C, 3.0 V | 127 | 98.4 | 1.0618 | 4.3 | 3.19 % |
| ff, -40 C, 3.6 V | 122 | 91.7 | 1.0649 | 4.6 | 3.46 % |
| ss, 125 C, 3.0 V | 420 | 78.7 | 1.0609 | 28.3 | 1.36 % |

I_min and r come from the dac_law testbench at each corner. The corner step is r raised to the Gm slope d ln Gm / d ln I_EE from the gm_cell runs. The code is the continuous code that gives the needed current.

The matched netlist (see Matching below) was retuned with R_X and I_REF to the same law. The crossing rows above are from the netlist before it and were not rerun.

| Corner | DAC I_min at 27 C (uA) | r | Code | Corner step per code |
|---|---|---|---|---|
| typical | 84.0 | 1.0635 | 14.4 | 2.43 % |
| slow_cold | 71.9 | 1.0637 | 26.7 | 1.58 % |
| fast_hot | 98.6 | 1.0631 | 4.1 | 3.25 % |

Runs: `signoff sim benches/blocks.toml dac_law --corner CORNER --samples 0 --out build/signoff/law_CORNER`, schematic. I_min is scaled to 27 C by the absolute temperature. With cal high, I_EE sits 2.0, 2.6 and 3.0 % below the run value at codes 0, 13 and 31 (half a unit off and the boosted followers), against 2.3, 2.7 and 3.1 % before, so the code that the calibration finds carries over to the run as before.

Note that I_min follows 1/R_P through the PTAT current, about 40 % more at fast_hot than at slow_cold, while the needed current moves the other way. This widens the range that the 32 codes must cover beyond the needed current alone. We set r and I_min so that the three corners and the two crossings of the dac_law testbench keep four codes at each end (fast_hot at 3.9 and slow_cold at 27.0 are on the edge). The fast corners then step by 3.2 % per code, above the 3 % target. The ss, 125 C, 3.0 V case keeps only 2.7 codes at the top.

## Matching

Ten mismatch samples of the dac_law testbench at typical (`signoff sim benches/blocks.toml dac_law --corner typical --samples 10 -j 2 --out build/signoff/law_mm`, schematic, signoff's seeds 1 to 10) give the spread below. The testbench draws the mismatch of its ptat_bias and of its tail unit as well.

| Quantity | Nominal | Ten samples | Sigma | Sigma in codes | Sigma before |
|---|---|---|---|---|---|
| I_EE at code 0 (uA) | 84.0 | 80.0 to 95.9 | 5.2 (5.9 %) | 0.96 | 8.8 (10.1 %) |
| I_EE at code 14 (uA) | 200.1 | 186.9 to 246.7 | 19.1 (8.9 %) | 1.45 | 27.1 (12.7 %) |
| I_EE at code 31 (uA) | 566.7 | 511.1 to 757.6 | 77.8 (12.4 %) | 2.01 | 101.9 (16.1 %) |
| r | 1.0635 | 1.0612 to 1.0690 | 0.0024 | | 0.0024 |

A code here is ln r = 0.0616 of the nominal law. The code that gives the 205 uA needed at typical moves from its nominal 14.4 by -3.1 to +1.1 codes over the ten samples (sigma 1.37 codes). Before, it moved by -4.1 to +2.1 codes (sigma 2.0 codes). With the PTAT core of 4 and 32 units as well (PTAT bias matching note), the same testbench (`--out build/signoff/law_final`) gives -1.4 to +2.2 codes (sigma 1.03 codes).

### Own share of tail_dac

The own share was found in scratch runs of the same decks, run with ngspice by hand, with `mm_ok=0` on ptat_bias and on the testbench's devices, so only tail_dac draws. Over signoff's seeds 1 to 30:

| Netlist | I_EE sigma at codes 0, 14, 31 | Code sigma |
|---|---|---|
| before | 6.7, 6.3, 6.8 % | 1.01 codes |
| matched | 2.7, 2.7, 3.0 % | 0.44 codes |

The same runs with one group of the earlier netlist drawing (ten seeds each) showed where the spread came from:

- Converter HBTs, 4.5 % at every code. Each npn13G2 instance draws its own area mismatch of 10 % whatever its Nx, so only the count of units helps.
- The itail input mirror (xmdi and xmnpb, 10 um2 each), 3.5, 5.8 and 8.4 %. An error in I_U scales the exponent as well as I_REF, so this part grows with the code like the PTAT share.
- The turnaround and the vtref diode, 3.7, 2.8 and 1.9 %, almost all from the half-unit diode against the cells' tails. It falls with the code because the tails leave weak inversion.
- R_X, under 0.7 %.
- In the matched netlist the offset of the vtail follower showed up next, about 2.4 % with a 60 um pair and a 6 um by 6 um mirror, because the follower's offset moves every tail gate.

The changes:

- 48 reference and 48 output HBTs instead of 16 and 8, which brings the converter to 2.0 %. I_REF was raised from 6.7 to 10.4 uA to speed up vb, which the 48 output units load. With 64 and 64 units at the old I_REF, vtail took 34 to 37 ns to settle.
- A vtref diode of two full tail units at I_EE/4 instead of half a unit at I_EE/16. Its mismatch against the tails can only shrink with area at the tails' own current density, so this branch had to carry more current. The converter delivers I_EE/4 directly and the pMOS mirror stays at 1:1, which keeps npt fast. A 1:2 mirror from I_EE/8 was tried and slowed vtail by 4 to 7 ns.
- xmdi and xmnpb at w=4u l=8u in strong inversion instead of w=5u l=2u. A w=6u l=12u pair matched better but cost about 35 ns of start from en at typical, because ndi then charges to 1.5 V.
- The vtail follower with a 100 um by 1 um pair and a 12 um by 6 um mirror. A 6 um by 6 um mirror matched as well, but its VGS sat 0.37 V above vtail (0.19 V with 12 um) and moved the cal-high to run ratio by 0.9 % at code 0.
- R_X from l=12.1u to l=12.64u, because the long xmnpb no longer carries the 3 % excess that channel-length modulation gave the short one at its higher VDS, and I_REF trimmed to hold I_min.

The calibration range still does not hold the four codes at each end under this spread. Taking the typical spread as it is at the other corners:

| Corner | Nominal code | Code over the ten samples | Codes left below | Codes left above |
|---|---|---|---|---|
| typical | 14.4 | 11.3 to 15.5 | 11.3 | 15.5 |
| fast_hot | 4.1 | 1.0 to 5.2 | 1.0 | 25.8 |
| slow_cold | 26.7 | 23.6 to 27.8 | 23.6 | 3.2 |

The rest of the spread is now mostly ptat_bias's share (5.5, 8.0 and 11.2 % with only ptat_bias drawing, from the earlier split).

The PTAT core has since been rebuilt from 16 and 128 HBT units. The same ten samples with it are given in the note on PTAT bias matching, and the tables above are those of the first cut.

## Settling and current

Settling, start-up and the cal boost of the drivers are described in the notes on DAC settling and DAC start-up. In run (cal low) the DAC draws 302.5 uA at code 16 and typical (dac_step testbench, `tail_dac_run_ua`) and 280.6 uA at code 13 in dac_law. The I_EE/4 branches for matching added about 80 uA and the smaller driver tails gave back 50 uA, so the drivers draw about 110 uA. With cal high it draws 603 uA at code 16.

## HBT voltages

No converter HBT sees more than 0.84 V in any code or in power-down (dac_law at the three corners), or more than 0.87 V while VDDA ramps to 3.6 V and back with en high or low (`signoff sim benches/blocks.toml dac_ramp --corner CORNER --out build/signoff/ramp_CORNER`, 0.64 V at fast_hot and 0.87 V at slow_cold, both at 3.6 V).
