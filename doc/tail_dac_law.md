# Exponential tail DAC

The doublet's Gm grows only as about I_EE^(1/(1+k)) because of its emitter degeneration (k near 1.6 with the w=4u l=30u emitter resistors), so a linear DAC gave a corner step of 5.8 % per code at fast_hot. tail_dac now sets I_EE(code) = I_min r^code, which makes the step per code in Gm nearly the same at every code.

## Circuit

- A base and a 5-bit binary trim of PTAT unit currents (I_U = 1 uA at 27 C, copied from itail) flow into an rppd resistor R_X. The sources are built from 1 um fingers, so the binary weights do not depend on narrow-width effects.
- An npn13G2 converter has a reference group of sixteen unit HBTs, diode-connected with their emitters on V_X, and an output group of eight units with their emitters on vssa. The bases are common, so I_OUT = I_REF (8/16) exp(V_X / VT).
- I_REF (about 7 uA) also flows in R_X and is the permanent part of V_X, so V_X stays positive when cal takes half a unit off.
- I_U R_X / VT is ln 8 times R_X / R_P of ptat_bias, scaled by the mirror ratio I_U / 10 uA, so the step per code does not depend on temperature or on the rppd corner.
- An hv nMOS cascode, its gate one VGS above the common base, holds the output collectors near VBE at any VDDA. A 100 um2 pMOS mirror turns I_OUT (I_EE/16) around into the half-size tail diode vtref.
- The load reference is one load unit whose drain is held near VCM by a pMOS cascode, with a pMOS follower that shifts the loop node up to the load gate. It copies the loads at their own VSD, so the fixed 11 % under-copy of the old xmlcopy is gone.
- vtail and vload are driven by the same five-transistor followers as before, with wider input pairs (60 um pMOS, 100 um by 0.7 um nMOS).

With en low, every HBT node (vb, vc, vx) and the cascode gate are pulled to vssa, and the DAC draws 0.07 uA at typical.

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

Note that I_min follows 1/R_P through the PTAT current, about 40 % more at fast_hot than at slow_cold, while the needed current moves the other way. This widens the range that the 32 codes must cover beyond the needed current alone. We set r and I_min so that the three corners and the two crossings of the dac_law testbench keep four codes at each end (fast_hot at 3.9 and slow_cold at 27.0 are on the edge). The fast corners then step by 3.2 % per code, above the 3 % target. The ss, 125 C, 3.0 V case keeps only 2.7 codes at the top.

## Matching

Ten mismatch samples of the dac_law testbench at typical (`signoff sim benches/blocks.toml dac_law --corner typical --samples 10 -j 1 --out build/signoff/law_mm`, schematic, signoff's seeds 1 to 10) give the spread below. The testbench draws the mismatch of its ptat_bias as well, so the figures include the PTAT unit current I_U.

| Quantity | Nominal | Ten samples | Sigma | Sigma in codes |
|---|---|---|---|---|
| I_EE at code 0 (uA) | 84.7 | 74.2 to 104.0 | 8.8 (10.1 %) | 1.63 |
| I_EE at code 14 (uA) | 199.8 | 175.8 to 261.4 | 27.1 (12.7 %) | 2.05 |
| I_EE at code 31 (uA) | 566.2 | 499.4 to 797.3 | 101.9 (16.1 %) | 2.60 |
| r | 1.0632 | 1.0613 to 1.0701 | 0.0024 | |

A code here is ln r = 0.0613 of the nominal law. The code that gives the 205 uA needed at typical moves from its nominal 14.4 by -4.1 to +2.1 codes over the ten samples (sigma 2.0 codes), three times the 0.71 codes that the old calculation gave from the converter HBTs alone.

We split the spread in scratch runs of the same sample decks, run with ngspice by hand, with `mm_ok=0` on every device of one block (these are new draws, not the same samples). With only ptat_bias drawing, I_EE spreads by 5.5, 8.0 and 11.2 % at codes 0, 14 and 31, and with only tail_dac drawing by 6.8, 6.0 and 6.1 %. The PTAT share grows with the code because an error in I_U scales the exponent I_U R_X / VT, and so r, as well as the base.

The calibration range does not hold the four codes at each end under this spread. Taking the typical spread as it is at the other corners (those were not sampled):

| Corner | Nominal code | Code over the ten samples | Codes left below | Codes left above |
|---|---|---|---|---|
| typical | 14.4 | 10.3 to 16.5 | 10.3 | 14.5 |
| fast_hot | 3.9 | -0.2 to 6.0 | none | 25.0 |
| slow_cold | 27.0 | 22.9 to 29.1 | 22.9 | 1.9 |

At fast_hot one sample in ten would sit below code 0, and at slow_cold the top margin falls to 1.9 codes. Widening r would cost the 3 % step at the fast corners, so the larger lever is the PTAT cell's own matching (its delta-VBE pair and output mirrors).

The PTAT core has since been rebuilt from 16 and 128 HBT units. The same ten samples with it are given in the note on PTAT bias matching, and the tables above are those of the first cut.

## Settling and current

Settling, start-up and the cal boost of the drivers are described in the notes on DAC settling and DAC start-up. In run (cal low) the DAC draws 267.4 uA at code 16 and typical (dac_step testbench, `tail_dac_run_ua`), the same as before the cal boost, and 260.1 uA at code 13 in dac_law including the 20 uA of itail. With cal high it draws 593 uA at code 16.

## HBT voltages

No converter HBT sees more than 0.89 V in any code, in power-down (dac_law) or while VDDA ramps to 3.6 V and back with en high or low (dac_ramp at fast_hot and at slow_cold, both at 3.6 V, 0.67 V and 0.85 V).
