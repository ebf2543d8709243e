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

The kit gives each HBT instance a 10 % area sigma, so the converter ratio spreads by 10 % sqrt(1/16 + 1/8), or 4.3 %. At 0.061 per code this is 0.71 codes, so 3 sigma is 2.1 codes. Mismatch of the trim sources and of the turnaround mirror comes on top and was not simulated. The eight output units (not sixteen) were chosen to halve the capacitance and raise I_REF, which the settling needed.

## Settling

The dac_step testbench moves the code by eight (16 to 24 to 16 to 8 to 16) with cal high into the gates of five cells behind their series switches, and measures the last exit from a quarter LSB of the final current of a tail unit and a load unit. It also enables a second DAC and its ptat_bias from power-down.

| Corner | vtail, SAR moves | vload, SAR moves | vtail, 0 to 31 | vload, 0 to 31 | Start from en |
|---|---|---|---|---|---|
| typical | 33 to 37 ns | 53 to 56 ns | 48 to 54 ns | 71 to 81 ns | 630 ns |
| slow_cold | 38 to 42 ns | 63 to 66 ns | 52 to 59 ns | 79 to 96 ns | 817 ns |
| fast_hot | 31 to 36 ns | 52 to 56 ns | 45 to 52 ns | 70 to 79 ns | 502 ns |

vtail meets the 40 ns of the two reset cycles at typical and misses it by 2 ns at slow_cold. vload does not meet it. The vload driver settles with the time constant of its input pair Gm into the load line, and 20 uA more in its tail gave only 2 ns. The start from en includes the ptat_bias start and the slew of vtail at the 60 uA driver tail into 16 pF. It is longer than the 240 ns between filter on and the first trial in sar_ctrl, so the whole wake-up must be checked.

## Current

At code 16 and typical the DAC draws 266 uA from its rail (dac_step testbench), against 270 uA of the linear DAC at code 9 in its own dac_step run. At code 14 the bias_blocks testbench gives 282 uA including the 20 uA of itail.

## HBT voltages

No converter HBT sees more than 0.89 V in any code, in power-down (dac_law) or while VDDA ramps to 3.6 V and back with en high or low (dac_ramp at fast_hot and at slow_cold, both at 3.6 V, 0.67 V and 0.85 V).
